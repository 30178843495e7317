"""Gate bench measures."""

import numpy as np
import pytest

from bench import dqs_gate
from bench.dqs_rx import MeasureError

VDD = 1.8


def step(time, at, rising=True):
    """A 20 ps ramp between the rails at a given instant."""
    ramp = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def write_waves(path, time, waves):
    """An ngspice wrdata file: a time column before every vector."""
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def lead_file(path, pre_rise, dqs_rise, open_rise):
    time = np.arange(0, 8e-9, 2e-12)
    dqs = step(time, dqs_rise) - step(time, dqs_rise + 0.5e-9)
    waves = [np.zeros_like(time), dqs, step(time, pre_rise), dqs, step(time, open_rise)]
    write_waves(path, time, waves)


def test_shortest_opening_known_answer():
    print("shortest opening low and longest shut low of a known ladder, in both orders")
    rungs = [(0.5e-9, False), (0.7e-9, False), (0.9e-9, True), (1.1e-9, True)]
    assert dqs_gate.shortest_opening(rungs) == (0.9e-9, 0.7e-9)
    assert dqs_gate.shortest_opening(rungs[::-1]) == (0.9e-9, 0.7e-9)


def test_shortest_opening_refuses_a_bad_ladder():
    print("refusing a ladder that does not cross, or that opens below a shut rung")
    with pytest.raises(MeasureError):
        dqs_gate.shortest_opening([(0.5e-9, False), (0.7e-9, False)])
    with pytest.raises(MeasureError):
        dqs_gate.shortest_opening([(0.5e-9, True), (0.7e-9, True)])
    with pytest.raises(MeasureError):
        dqs_gate.shortest_opening([(0.5e-9, False), (0.7e-9, True), (0.9e-9, False)])


def test_lead_and_margin_known_answer(tmp_path):
    print("delay from pre to open, pre's lead and the margin of a known run")
    path = tmp_path / "dqs_gate_lead.txt"
    lead_file(path, pre_rise=2e-9, dqs_rise=3.9e-9, open_rise=3.2e-9)
    found = dqs_gate.analyse_lead(path, VDD)
    assert found["dqs_gate_open_delay_ns"] == pytest.approx(1.2, abs=0.005)
    assert found["dqs_gate_pre_lead_ns"] == pytest.approx(1.9, abs=0.005)
    assert found["dqs_gate_open_margin_ns"] == pytest.approx(0.6, abs=0.005)


def test_late_opening_gives_a_negative_margin(tmp_path):
    print("an opening after the first toggling rise gives a margin below zero")
    path = tmp_path / "dqs_gate_lead.txt"
    lead_file(path, pre_rise=2e-9, dqs_rise=3.2e-9, open_rise=3.9e-9)
    found = dqs_gate.analyse_lead(path, VDD)
    assert found["dqs_gate_open_margin_ns"] == pytest.approx(-0.8, abs=0.005)


def test_lead_without_an_opening_fails(tmp_path):
    print("refusing a run in which the gate never opens, or a garbled file")
    path = tmp_path / "dqs_gate_lead.txt"
    lead_file(path, pre_rise=2e-9, dqs_rise=3.9e-9, open_rise=9e-9)
    with pytest.raises(MeasureError):
        dqs_gate.analyse_lead(path, VDD)
    path.write_text("0 0.1 0 garbled\n")
    with pytest.raises(ValueError):
        dqs_gate.analyse_lead(path, VDD)


def test_ladder_sources_place_each_low():
    print("lone lows of pre at their widths, each followed by a clr and the quiet")
    lows = [0.5e-9, 1.2e-9]
    text, starts = dqs_gate.ladder_sources(lows, VDD)
    rung = dqs_gate.RUNG_LEAD + dqs_gate.RUNG_CLR_AFTER + dqs_gate.RUNG_CLR + dqs_gate.RUNG_QUIET
    assert starts[0] == pytest.approx(dqs_gate.RUNG_START + dqs_gate.RUNG_LEAD)
    assert starts[1] - starts[0] == pytest.approx(lows[0] + rung)
    line = next(line for line in text.splitlines() if line.startswith("vpre_in "))
    values = [float(word) for word in line.split()[4:]]
    points = list(zip(values[0::2], values[1::2]))
    falls = [t for (t, v), (_, before) in zip(points[1:], points) if v == 0 and before == VDD]
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == VDD and before == 0]
    widths = [up - down for down, up in zip(falls, rises)]
    assert widths == pytest.approx(lows, abs=1e-15)
    assert f".param tstop={starts[1] + lows[1] + rung - dqs_gate.RUNG_LEAD:.6g}" in text

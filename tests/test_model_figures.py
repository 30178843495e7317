"""Bench figures the model takes: the slicer's offset and aperture, dqs_rx's sweep."""

import numpy as np
import pytest

from bench import dqs_rx, slicer

VDD = 1.8
STEP = 1e-12


def pwl_wave(text, name, time_axis):
    """One PWL source of a stimulus file, sampled on time_axis."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    values = [float(field) for field in line[line.index("(") + 1:line.rindex(")")].split()]
    return np.interp(time_axis, values[0::2], values[1::2])


def clock_wave(time_axis, first, edge=10e-12):
    """A 1 GHz clock rising at first + k ns, with linear edges."""
    phase = np.mod(time_axis - first + edge / 2, 1e-9)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 0.5e-9) / edge, 0, 1)
    return VDD * (rise - fall)


def decisions(time_axis, vd, clock, window, centre, offset):
    """Latch output: the input averaged over a uniform window about the clock edge plus centre."""
    edges = time_axis[1:][(clock[1:] > VDD / 2) & (clock[:-1] <= VDD / 2)]
    q = np.zeros_like(time_axis)
    for edge in edges:
        span = (time_axis >= edge + centre - window / 2) & (time_axis <= edge + centre + window / 2)
        level = VDD if np.mean(vd[span]) > offset else 0.0
        q[time_axis >= edge + 150e-12] = level
    return q


def write_run(path, window, centre, offset):
    text, stop = slicer.stimulus(1.35)
    time_axis = np.arange(0, stop, STEP)
    vd = pwl_wave(text, "sp", time_axis) - pwl_wave(text, "sn", time_axis)
    clk = clock_wave(time_axis, slicer.FIRST_CYCLE * 1e-9 + 15e-12)
    clkb = clock_wave(time_axis, slicer.FIRST_CYCLE * 1e-9 + 0.5e-9 + 15e-12)
    q = decisions(time_axis, vd, clk, window, centre, offset)
    qf = decisions(time_axis, vd, clkb, window, centre, offset)
    columns = []
    for wave in (vd, clk, q, clkb, qf):
        columns += [time_axis, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


@pytest.mark.parametrize("window, offset", [(30e-12, 0.0), (16e-12, 0.7e-3)])
def test_slicer_offset_and_aperture_known_answer(tmp_path, window, offset):
    print(f"a latch averaging over {window * 1e12:.0f} ps with {offset * 1e3:.1f} mV of offset")
    path = tmp_path / "slicer_aperture.txt"
    write_run(path, window, 20e-12, offset)
    found = slicer.analyse_aperture(path, VDD)
    assert found["slicer_offset_v"] == pytest.approx(offset, abs=0.26e-3)
    assert found["slicer_memory_r_mv"] < 0.01
    assert found["slicer_aperture_ps"] == pytest.approx(window * 1e12, abs=4.0)
    assert found["slicer_sample_point_ps"] == pytest.approx(20.0, abs=2.0)


def test_slicer_decision_band():
    print("a ramp that changes once, one with a band of either decision, and one that never changes")
    assert slicer.decision_band(np.arange(6.0), [0, 0, 0, 1, 1, 1], "ramp") == (2.5, False, 0.0)
    assert slicer.decision_band(np.arange(6.0), [0, 0, 1, 0, 1, 1], "ramp") == (2.5, False, 2.0)
    with pytest.raises(slicer.MeasureError):
        slicer.decision_band(np.arange(6.0), [0, 1, 0, 1, 0, 0], "ramp")


def test_dqs_rx_sweep_outside_its_ramp_fails(monkeypatch, tmp_path):
    print("refusing a pre threshold met on the fast part of the sweep")
    printed = {"dqs_rx_dqs_fall_mv": -10.0, "dqs_rx_dqs_rise_mv": 10.0,
               "dqs_rx_pre_rise_mv": -130.0, "dqs_rx_pre_fall_mv": -100.0,
               "dqs_rx_sweep_dqs_fall_ns": 15.0, "dqs_rx_sweep_dqs_rise_ns": 35.0,
               "dqs_rx_sweep_pre_rise_ns": 46.5, "dqs_rx_sweep_pre_fall_ns": 80.0}
    monkeypatch.setattr(dqs_rx, "run_deck", lambda *args, **kwargs: dict(printed))
    with pytest.raises(dqs_rx.MeasureError, match="outside the slow ramp"):
        dqs_rx.measure_sweep("tt", tmp_path)
    printed["dqs_rx_sweep_pre_rise_ns"] = 55.0
    found = dqs_rx.measure_sweep("tt", tmp_path)
    assert found["dqs_rx_hysteresis_v"] == pytest.approx(0.010)
    assert found["dqs_rx_pre_threshold_v"] == pytest.approx(-0.115)

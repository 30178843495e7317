"""Read-burst stimulus timing."""

import re
from pathlib import Path

import numpy as np
import pytest

from dolmen import lane_io, spice
from dolmen.prbs import prbs7
from dolmen.stimulus import read_schedule, simulated_time

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
HIGH = 1.8


def parse_pwl(text):
    """Read a PWL source back into corner times and levels."""
    joined = " ".join(line.lstrip("+ ") for line in text.splitlines())
    match = re.fullmatch(r"(\S+) (\S+) 0 PWL\((.*)\)", joined.strip())
    assert match, joined[:80]
    numbers = [float(field) for field in match.group(3).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level(schedule, signal, time_ns):
    times, levels = parse_pwl(schedule.source(signal))
    assert np.all(np.diff(times) > 0)
    return float(np.interp(time_ns * NS, times, levels))


@pytest.fixture(scope="module")
def schedule():
    return read_schedule(vdd=HIGH)


def test_bits_run_on_across_bursts(schedule):
    print("bits run on across bursts")
    assert np.array_equal(schedule.bits, prbs7(128))
    for k, burst in enumerate(schedule.bursts):
        assert burst.first_bit == 16 * k
        assert np.array_equal(burst.bits, prbs7(128)[16 * k:16 * (k + 1)])
    assert schedule.bursts[7].bits[15] == schedule.bits[0]


def test_strobe_edges_of_the_first_burst(schedule):
    print("strobe edges of the first burst")
    burst = schedule.bursts[0]
    assert burst.data_start == pytest.approx(9 * NS, abs=1e-15)
    expected = np.concatenate(([8.0, 8.5], 9.0 + 0.5 * np.arange(16))) * NS
    assert np.allclose(burst.edges, expected, rtol=0, atol=1e-15)
    assert list(burst.rising[:4]) == [True, False, True, False]
    assert burst.rising.sum() == 9 and (~burst.rising).sum() == 9
    assert not burst.rising[-1]
    assert np.allclose(burst.bit_starts, burst.edges[2:], rtol=0, atol=1e-15)


def test_driver_levels_through_one_burst(schedule):
    print("driver levels through one burst")
    checks = {
        5.5: (0, 0, 0),        # idle
        7.0: (HIGH, 0, 0),     # static preamble
        8.25: (0, HIGH, 0),    # toggling tCK, DQS_t high
        8.75: (HIGH, 0, 0),
        16.75: (HIGH, 0, None),
        17.25: (HIGH, 0, 0),   # postamble
        17.6: (0, 0, 0),       # idle again
    }
    for time_ns, (dqs_t, dqs_c, dq) in checks.items():
        assert level(schedule, "dqs_t", time_ns) == pytest.approx(dqs_t), time_ns
        assert level(schedule, "dqs_c", time_ns) == pytest.approx(dqs_c), time_ns
        if dq is not None:
            assert level(schedule, "dq", time_ns) == pytest.approx(dq), time_ns

    bits = prbs7(16)
    for k in range(16):
        middle = 9.25 + 0.5 * k
        assert level(schedule, "dq", middle) == pytest.approx(HIGH * (1 - bits[k]))
        assert level(schedule, "dqs_t", middle) == pytest.approx(HIGH * (k % 2))
        assert level(schedule, "dqs_c", middle) == pytest.approx(HIGH * (1 - k % 2))


def test_edges_are_centred_on_their_times(schedule):
    print("edges are centred on their times")
    assert level(schedule, "dqs_t", 9.0) == pytest.approx(0.9)
    assert level(schedule, "dqs_t", 8.974) == pytest.approx(HIGH)
    assert level(schedule, "dqs_t", 9.026) == pytest.approx(0)

    slow = read_schedule(bursts=1, edge=100e-12, vdd=HIGH)
    assert level(slow, "dqs_t", 8.96) == pytest.approx(1.62)
    assert level(slow, "dqs_c", 8.96) == pytest.approx(0.18)


def test_gap_between_bursts(schedule):
    print("gap between bursts")
    assert schedule.bursts[1].data_start == pytest.approx(31 * NS, abs=1e-15)
    assert level(schedule, "dqs_t", 27.9) == 0
    assert level(schedule, "dqs_t", 28.1) == pytest.approx(HIGH)
    starts = [burst.data_start for burst in schedule.bursts]
    assert np.allclose(np.diff(starts), 22 * NS, rtol=0, atol=1e-15)
    assert schedule.stop == pytest.approx(174.5 * NS, abs=1e-15)
    assert simulated_time(1) == pytest.approx(20.5 * NS, abs=1e-15)


def test_arm_and_clear(schedule):
    print("arm and clear")
    assert schedule.arm[0] == pytest.approx((4 * NS, 15 * NS), abs=1e-15)
    assert schedule.clear[0] == pytest.approx((0, 1 * NS), abs=1e-15)
    assert schedule.clear[1] == pytest.approx((23 * NS, 24 * NS), abs=1e-15)
    assert level(schedule, "clr", 0.0) == pytest.approx(HIGH)
    assert level(schedule, "clr", 1.1) == 0
    assert level(schedule, "clr", 23.5) == pytest.approx(HIGH)
    assert level(schedule, "arm", 3.9) == 0
    assert level(schedule, "arm", 14.9) == pytest.approx(HIGH)
    assert level(schedule, "arm", 15.1) == 0
    for (_, clear_end), (arm_rise, _), burst in zip(schedule.clear, schedule.arm, schedule.bursts):
        preamble = burst.data_start - 3 * NS
        assert clear_end + 4 * NS <= preamble + 1e-15
        assert clear_end < arm_rise < preamble


def test_seamless_group_keeps_toggling():
    print("seamless group keeps toggling")
    schedule = read_schedule(bursts=2, seamless=2, vdd=HIGH)
    first, second = schedule.bursts
    assert second.data_start == pytest.approx(17 * NS, abs=1e-15)
    assert len(first.edges) == 18 and len(second.edges) == 16
    assert second.rising[0]
    assert level(schedule, "dqs_t", 17.25) == 0
    assert level(schedule, "dqs_c", 17.25) == pytest.approx(HIGH)
    assert len(schedule.arm) == 1
    assert schedule.arm[0][1] == pytest.approx(23 * NS, abs=1e-15)


def test_dq_delay_moves_data_only():
    print("dq delay moves data only")
    schedule = read_schedule(bursts=1, dq_delay=100e-12, vdd=HIGH)
    assert schedule.bursts[0].bit_starts[7] == pytest.approx(12.6 * NS, abs=1e-15)
    assert schedule.bursts[0].edges[9] == pytest.approx(12.5 * NS, abs=1e-15)
    assert level(schedule, "dq", 12.6) == pytest.approx(0.9)
    assert level(schedule, "dqs_t", 12.5) == pytest.approx(0.9)


def test_timing_rules_are_enforced():
    print("timing rules are enforced")
    with pytest.raises(ValueError):
        read_schedule(gap_tck=7, vdd=HIGH)
    with pytest.raises(ValueError):
        read_schedule(gap_tck=8, vdd=HIGH)
    with pytest.raises(ValueError):
        read_schedule(start=4e-9, vdd=HIGH)
    with pytest.raises(ValueError):
        read_schedule(edge=600e-12, vdd=HIGH)
    with pytest.raises(ValueError):
        read_schedule(arm_fall_bit=16, vdd=HIGH)

    short = read_schedule(gap_tck=8, clear_delay=1e-9, clear_width=1e-9, vdd=HIGH)
    assert short.stop == pytest.approx(132.5 * NS, abs=1e-15)


def test_sources_name_their_nodes(schedule):
    print("sources name their nodes")
    text = schedule.sources({"dq": "dq_drive"})
    assert "Vdq dq_drive 0 PWL(" in text
    assert "Vdqs_c dqs_c_in 0 PWL(" in text
    assert "{vdd}" in read_schedule(bursts=1, vdd="{vdd}").source("arm")


def test_every_source_swings_the_corner_supply():
    print("every source swings the corner supply")
    for corner, supplies in sorted(spice.CORNERS.items()):
        print(f"source levels at {corner}, vdd {supplies['vdd']} V")
        text = lane_io.stimulus_text(lane_io.schedule(1, vdd=supplies["vdd"]))
        sources = [parse_pwl(block) for block in re.split(r"\n(?=V)", text.strip())]
        assert len(sources) == 5
        for _, levels in sources:
            assert set(np.round(levels, 9)) == {0.0, supplies["vdd"]}


def test_sources_drive_the_lane_bench_nodes():
    print("stimulus nodes against bench/lane_tb.sp")
    deck = (ROOT / "bench" / "lane_tb.sp").read_text().splitlines()
    text = lane_io.stimulus_text(lane_io.schedule(1, vdd=1.71))
    driven = {line.split()[1] for line in text.splitlines() if line.startswith("V")}
    assert driven == {"drv_dq", "drv_dqs_t", "drv_dqs_c", "arm_src", "clr_src"}
    assert ".include stim.spice" in deck

    # The far-end drivers run from the deck's vdd, which the PWL must match
    assert "vvdd_drv vdd_drv 0 {vdd}" in deck
    for signal in ["dq", "dqs_t", "dqs_c"]:
        assert f"xdrv_{signal} pad_{signal}_far drv_{signal} vdd_drv 0 pod_driver" in deck
    assert "rarm arm_src arm 1k" in deck and "rclr clr_src clr 1k" in deck


def test_supply_is_required():
    print("no default supply")
    with pytest.raises(TypeError):
        read_schedule(bursts=1)
    with pytest.raises(TypeError):
        lane_io.schedule(1)


@pytest.mark.parametrize("vdd", [0, -1.8, float("nan"), float("inf"), None, True, "vdd", "{}", "1.8"])
def test_bad_supply_is_refused(vdd):
    print("bad supply is refused")
    with pytest.raises(ValueError):
        read_schedule(bursts=1, vdd=vdd)

"""Route pulse against its S21, and the channel helpers."""

from pathlib import Path

import numpy as np
import pytest

from dolmen.channel import (ChannelError, compare_pulses, cursors, fit_ladder, ladder_s21, line_s21,
                            loss_db, pulse_from_s21, read_route, spice_number)
from dolmen.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12
RISE = 30e-12
START = 600e-12
STEP = 10e-12
SPAN = 4e-9

# The transient and the FFT pulse must agree within 1 % of the peak on every cursor and 5 ps on the
# peak. Doubling the loss moves the cursors by about 70 %, and the near-end node by more than 100 %.
CURSOR_TOLERANCE = 0.01
PEAK_TOLERANCE = 5e-12

# The ladder may depart from the line by half a CTLE code step (0.25 dB) where the bursts carry
# their content and the CTLE peaks, 10 MHz to 2 GHz, so that the route model alone cannot move the
# code that training picks. Over the whole fit from 1 MHz to 4 GHz one step (0.5 dB) is allowed.
# A phase error of 2 degrees is 5.6 ps at 1 GHz, the pulse peak's own tolerance.
BAND_TOLERANCE_DB = 0.25
FIT_TOLERANCE_DB = 0.5
FIT_TOLERANCE_DEG = 2.0


@pytest.fixture(scope="module")
def route_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("channel_pulse")
    print("running channel_pulse.sp in ngspice")
    run_deck(CASES / "channel_pulse.sp", run_dir, "tt", expect=["pulse_done"])
    sweep = np.loadtxt(run_dir / "channel_pulse_s21.txt")
    tran = np.loadtxt(run_dir / "channel_pulse_tran.txt")
    return dict(freq=sweep[:, 0], s21=sweep[:, 1] + 1j * sweep[:, 2], s11=sweep[:, 3] + 1j * sweep[:, 4],
                time=tran[:, 0], near=tran[:, 1], far=tran[:, 2])


def fft_pulse(freq, s21):
    return pulse_from_s21(freq, s21, UI, RISE, START, STEP, SPAN)


def test_route6_pulse_matches_fft_of_s21(route_run):
    print("route6 pulse matches fft of s21")
    reference = fft_pulse(route_run["freq"], route_run["s21"])
    result = compare_pulses(reference, (route_run["time"], route_run["far"]), UI)
    print(f"peak {result['peak']:.4f} V, shift {result['shift'] * 1e12:.1f} ps, "
          f"worst cursor {100 * result['error']:.2f} %")
    assert result["error"] <= CURSOR_TOLERANCE
    assert abs(result["shift"]) <= PEAK_TOLERANCE
    assert 0.25 < result["peak"] < 0.4


def test_pulse_check_fails_on_doubled_loss(route_run):
    print("pulse check fails on doubled loss")
    s21 = route_run["s21"]
    doubled = np.abs(s21) ** 2 * np.exp(1j * np.angle(s21))
    result = compare_pulses(fft_pulse(route_run["freq"], doubled), (route_run["time"], route_run["far"]), UI)
    print(f"doubled loss: worst cursor {100 * result['error']:.1f} %")
    assert result["error"] > CURSOR_TOLERANCE


def test_pulse_check_fails_on_swapped_port(route_run):
    print("pulse check fails on swapped port")
    reference = fft_pulse(route_run["freq"], route_run["s21"])
    result = compare_pulses(reference, (route_run["time"], route_run["near"]), UI)
    print(f"near end: worst cursor {100 * result['error']:.1f} %, shift {result['shift'] * 1e12:.0f} ps")
    assert result["error"] > CURSOR_TOLERANCE
    assert abs(result["shift"]) > PEAK_TOLERANCE


def test_pulse_check_fails_on_reflection_for_transmission(route_run):
    print("pulse check fails on reflection for transmission")
    reference = fft_pulse(route_run["freq"], route_run["s11"])
    result = compare_pulses(reference, (route_run["time"], route_run["far"]), UI)
    print(f"S11 for S21: worst cursor {100 * result['error']:.1f} %")
    assert result["error"] > CURSOR_TOLERANCE


def test_route6_loss_from_sweep(route_run):
    print("route6 loss from sweep")
    loss = loss_db(route_run["freq"], route_run["s21"], 1e9)
    print(f"route6 loss {loss:.3f} dB at 1 GHz")
    assert 5.9 <= loss <= 6.1


def test_ladder_model_matches_netlist(route_run):
    print("ladder model matches netlist")
    per_mm = read_route(ROOT / "channel" / "route.sp")
    band = route_run["freq"] <= 4e9
    model = ladder_s21(route_run["freq"][band], 30.0, 3, per_mm)
    worst = np.max(np.abs(model - route_run["s21"][band]))
    print(f"ladder model against netlist: worst |dS21| {worst:.2e}")
    assert worst < 1e-3


# Known answers without ngspice

def ladder_error_db(per_mm, rs, low, high):
    freq = np.geomspace(low, high, 400)
    return float(np.max(np.abs(20 * np.log10(np.abs(ladder_s21(freq, 30.0, 3, per_mm)
                                                     / line_s21(freq, 30.0, rs))))))


def test_fit_gives_the_netlist_values():
    print("fit gives the netlist values")
    fitted = fit_ladder()
    netlist = read_route(ROOT / "channel" / "route.sp")
    band = ladder_error_db(netlist, fitted["rs"], 10e6, 2e9)
    print(f"fit error {fitted['error_db']:.3f} dB, {fitted['error_deg']:.2f} deg to 4 GHz, "
          f"netlist {band:.3f} dB from 10 MHz to 2 GHz")
    assert fitted["error_db"] < FIT_TOLERANCE_DB and fitted["error_deg"] < FIT_TOLERANCE_DEG
    assert band < BAND_TOLERANCE_DB

    # Compare without pytest's default absolute tolerance of 1e-12, which would pass any c or td
    for name in ["rdc", "gd", "l", "c", "td"]:
        assert netlist[name] == pytest.approx(fitted[name], rel=1e-3, abs=0), name
    assert netlist["rskin"] == pytest.approx(list(fitted["rskin"]), rel=1e-3, abs=0)


def test_band_error_catches_a_wrong_ladder():
    print("netlist ladder with its dielectric loss doubled, and with a quarter more skin loss")
    fitted = fit_ladder()
    netlist = read_route(ROOT / "channel" / "route.sp")
    lossy = dict(netlist, gd=2 * netlist["gd"])
    skin = dict(netlist, rskin=[1.25 * value for value in netlist["rskin"]])
    assert ladder_error_db(lossy, fitted["rs"], 10e6, 2e9) > BAND_TOLERANCE_DB
    assert ladder_error_db(skin, fitted["rs"], 10e6, 2e9) > BAND_TOLERANCE_DB


def test_pulse_through_pure_delay():
    print("pulse through pure delay")
    freq = np.arange(1, 5001) * 10e6
    delay = 200e-12
    time, wave = pulse_from_s21(freq, np.exp(-2j * np.pi * freq * delay), UI, RISE, START, STEP, SPAN)
    at, values = cursors(time, wave, UI)
    assert values[1] == pytest.approx(0.5, abs=0.01)
    assert values[0] == pytest.approx(0.0, abs=0.01) and values[2] == pytest.approx(0.0, abs=0.01)
    assert START + RISE / 2 + delay < at < START + RISE / 2 + UI + delay


def test_pulse_scales_with_flat_loss():
    print("pulse scales with flat loss")
    freq = np.arange(1, 5001) * 10e6
    _, wave = pulse_from_s21(freq, np.full(freq.size, 0.5 + 0j), UI, RISE, START, STEP, SPAN)
    assert wave.max() == pytest.approx(0.25, abs=0.005)


def test_pulse_rejects_bad_sweeps():
    print("pulse rejects bad sweeps")
    freq = np.arange(1, 5001) * 10e6
    good = np.ones(freq.size, complex)
    with pytest.raises(ChannelError):
        pulse_from_s21(freq[:2000], good[:2000], UI, RISE, START, STEP, SPAN)
    with pytest.raises(ChannelError):
        pulse_from_s21(freq + 1e6, good, UI, RISE, START, STEP, SPAN)
    bad = good.copy()
    bad[10] = np.nan
    with pytest.raises(ChannelError):
        pulse_from_s21(freq, bad, UI, RISE, START, STEP, SPAN)
    with pytest.raises(ChannelError):
        pulse_from_s21(freq, good[:-1], UI, RISE, START, STEP, SPAN)


def test_cursors_of_a_triangle():
    print("cursors of a triangle")
    time = np.arange(0, 4001) * 1e-12
    wave = np.clip(1 - np.abs(time - 1.5e-9) / 0.6e-9, 0, None)
    at, values = cursors(time, wave, UI)
    assert at == pytest.approx(1.5e-9, rel=0, abs=1e-15)
    assert values == pytest.approx([1 / 6, 1.0, 1 / 6, 0.0, 0.0], abs=1e-9)


def test_compare_reports_both_orders():
    print("compare reports both orders")
    time = np.arange(0, 4001) * 1e-12
    high = np.clip(1 - np.abs(time - 1.5e-9) / 0.6e-9, 0, None)
    low = 0.8 * high
    one = compare_pulses((time, high), (time, low), UI)
    other = compare_pulses((time, low), (time, high), UI)
    assert one["error"] == pytest.approx(0.2)
    assert other["error"] == pytest.approx(0.25)
    assert one["shift"] == pytest.approx(0.0, abs=1e-15) and other["shift"] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("first,later", [(0.05, 0.03), (0.03, 0.05)])
def test_compare_takes_the_worst_cursor_in_either_order(first, later):
    print(f"pre-cursor off by {first}, second post-cursor off by {later}")
    time = np.arange(0, 4001) * 1e-12
    reference = np.clip(1 - np.abs(time - 1.5e-9) / 0.6e-9, 0, None)
    bumps = first * np.clip(1 - np.abs(time - 1.0e-9) / 0.1e-9, 0, None) \
        + later * np.clip(1 - np.abs(time - 2.5e-9) / 0.1e-9, 0, None)
    result = compare_pulses((time, reference), (time, reference + bumps), UI)
    assert result["error"] == pytest.approx(0.05, abs=1e-9)
    assert result["shift"] == pytest.approx(0.0, abs=1e-15)


def test_cursors_reject_garbled_pulses():
    print("cursors reject garbled pulses")
    time = np.arange(0, 4001) * 1e-12
    wave = np.clip(1 - np.abs(time - 1.5e-9) / 0.6e-9, 0, None)
    with pytest.raises(ChannelError):
        cursors(time[:5], wave[:5], UI)
    with pytest.raises(ChannelError):
        cursors(time[::-1], wave, UI)
    with pytest.raises(ChannelError):
        cursors(time, np.where(time > 2e-9, np.nan, wave), UI)
    with pytest.raises(ChannelError):
        cursors(time, np.clip(1 - np.abs(time - 0.2e-9) / 0.6e-9, 0, None), UI)
    with pytest.raises(ChannelError):
        compare_pulses((time, -wave), (time, wave), UI)


def test_loss_of_known_s21():
    print("loss of known s21")
    freq = np.array([0.5e9, 1e9, 2e9])
    assert loss_db(freq, [0.5, 0.5, 0.5]) == pytest.approx(6.0206, abs=1e-3)
    assert loss_db(freq, [1.0, 0.1, 0.01]) == pytest.approx(20.0, abs=1e-9)
    with pytest.raises(ChannelError):
        loss_db(freq, [1.0, 0.1, 0.01], at=3e9)
    with pytest.raises(ChannelError):
        loss_db(freq, [1.0, 0.0, 0.01])


def test_route_netlist_reader(tmp_path):
    print("route netlist reader")
    assert spice_number("70f") == pytest.approx(70e-15, rel=1e-12, abs=0)
    assert spice_number("70p") != pytest.approx(70e-15, rel=1e-12, abs=0)
    assert spice_number("12g") == pytest.approx(12e9, rel=1e-12)
    assert spice_number("60meg") == pytest.approx(60e6, rel=1e-12)
    assert spice_number("60m") == pytest.approx(60e-3, rel=1e-12)
    with pytest.raises(ChannelError):
        spice_number("forty")
    per_mm = read_route(ROOT / "channel" / "route.sp")
    assert per_mm["z0"] == pytest.approx(40.0)
    broken = tmp_path / "route.sp"
    broken.write_text((ROOT / "channel" / "route.sp").read_text().replace(".param route_gd", "* "))
    with pytest.raises(ChannelError):
        read_route(broken)

"""CTLE target curve and fit."""

from pathlib import Path

import numpy as np
import pytest

from dolmen import ctle_target as target

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(5, np.log10(4e9), 400)


def test_top_code_peaking():
    print("top code, gain at 1 GHz over DC")
    assert target.peaking_of(FREQ, target.response(15, FREQ)) == pytest.approx(8.44, abs=0.05)


def test_code_values_follow_table():
    print("corners of codes 0 and 15 against the typed table")
    low, top = target.poles_zeros(0), target.poles_zeros(15)
    assert low["z1_hz"] == pytest.approx(348.2e6, rel=1e-3)
    assert top["z1_hz"] == pytest.approx(150.8e6, rel=1e-3)
    assert top["g"] == pytest.approx(0.354813, rel=1e-5)
    assert low["g"] == pytest.approx(0.841395, rel=1e-5)
    assert top["p2_hz"] == pytest.approx(530.8e6, rel=1e-3)
    assert top["plf_hz"] == pytest.approx(45.18e6, rel=1e-3)
    assert top["zlf_hz"] == pytest.approx(38.01e6, rel=1e-3)
    assert low["zlf_hz"] == low["plf_hz"]
    assert target.shelf_db(3) == 0.0
    assert target.shelf_db(7) == pytest.approx(0.5)
    assert target.shelf_db(15) == pytest.approx(1.5)


def test_dc_gain_is_g():
    print("DC gain equals G for every code")
    for code in range(target.CODES):
        assert abs(target.response(code, [1.0])[0]) == pytest.approx(target.poles_zeros(code)["g"], rel=1e-6)


def test_peaking_rises_with_code():
    print("peaking rises by code")
    peaks = [target.peaking_of(FREQ, target.response(code, FREQ)) for code in range(target.CODES)]
    assert np.all(np.diff(peaks) > 0.1)


def test_fit_of_target_is_zero():
    print("target against itself")
    result = target.fit(9, FREQ, target.response(9, FREQ))
    assert result["error_db"] < 0.01
    assert abs(result["peaking_error_db"]) < 0.01


def test_flat_gain_is_an_error():
    print("target with 3 dB of flat gain, right only up to a gain")
    for sign in (1, -1):
        result = target.fit(9, FREQ, target.response(9, FREQ) * 10 ** (sign * 3 / 20))
        assert result["error_db"] == pytest.approx(3, abs=0.01)
        assert result["signed_error_db"] == pytest.approx(3 * sign, abs=0.01)
        assert abs(result["peaking_error_db"]) < 0.01


def test_fit_of_known_step():
    print("a 1 dB step above 100 MHz gives 1 dB")
    for sign in (1, -1):
        step = np.where(FREQ > 1e8, sign * 1.0, 0.0)
        result = target.fit(4, FREQ, np.abs(target.response(4, FREQ)) * 10 ** (step / 20))
        assert result["error_db"] == pytest.approx(1.0, abs=0.01)
        assert result["worst_hz"] > 1e8
        assert result["peaking_error_db"] == pytest.approx(sign * 1.0, abs=0.01)


def test_fit_catches_doubled_zero():
    print("code 15 with Z1 doubled")
    pz = target.poles_zeros(15)
    s = 2j * np.pi * FREQ
    z1 = 2 * 2 * np.pi * pz["z1_hz"]
    perturbed = target.response(15, FREQ) * (s + z1) / (s + z1 / 2)
    result = target.fit(15, FREQ, perturbed)
    assert result["error_db"] > 2.0
    assert result["peaking_error_db"] < -2.0


def test_group_delay_of_known_response():
    print("100 ps of pure delay, then one pole at 1 GHz")
    s = 2j * np.pi * FREQ
    delayed = np.exp(-s * 100e-12)
    assert target.group_delay_ps(FREQ, delayed) == pytest.approx(100, abs=0.5)
    pole = 2 * np.pi * 1e9
    assert target.group_delay_ps(FREQ, pole / (s + pole)) == pytest.approx(1e12 / pole / 2, rel=0.01)
    with pytest.raises(ValueError):
        target.group_delay_ps(FREQ, np.abs(delayed))


def test_rising_peaks():
    print("rising peaking, a flat step and a fall")
    assert target.rising({0: 0.1, 1: 0.2, 2: 0.5})
    assert not target.rising({0: 0.1, 1: 0.1, 2: 0.5})
    assert not target.rising({0: 0.3, 1: 0.2})
    assert not target.rising({0: 0.3})


def test_pole_zero_fit_recovers_corners():
    print("code 9 with Z1 20 % up, P2 10 % down, 0.8 of gain and 80 ps of delay")
    s = 2j * np.pi * FREQ
    expected = dict(target.poles_zeros(9))
    expected["z1_hz"] *= 1.2
    expected["p2_hz"] *= 0.9
    w = {name: 2 * np.pi * value for name, value in expected.items() if name.endswith("_hz")}
    shape = (s + w["z1_hz"]) * (s + w["zlf_hz"]) / ((s + w["p1_hz"]) * (s + w["p2_hz"]) * (s + w["plf_hz"]))
    dc = w["z1_hz"] * w["zlf_hz"] / (w["p1_hz"] * w["p2_hz"] * w["plf_hz"])
    measured = 0.8 * shape / dc * np.exp(-s * 80e-12)
    corners = target.fit_poles_zeros(9, FREQ, measured)
    for name in ("z1_hz", "p1_hz", "p2_hz", "zlf_hz", "plf_hz"):
        assert corners[name] == pytest.approx(expected[name], rel=0.01), name
    assert corners["delay_ps"] == pytest.approx(80, abs=0.5)
    assert corners["dc_gain"] == pytest.approx(0.8, rel=0.01)


def test_magnitude_and_complex_agree():
    print("magnitude and complex responses give the same fit")
    response = target.response(6, FREQ) * (1 + 0.1 * np.sin(np.log(FREQ)))
    assert target.fit(6, FREQ, response) == target.fit(6, FREQ, np.abs(response))


def test_worst_code_in_both_orders():
    print("worst code, unequal values in both orders")
    assert target.worst({0: 0.2, 1: 0.7}) == (1, 0.7)
    assert target.worst({0: 0.7, 1: 0.2}) == (0, 0.7)
    with pytest.raises(ValueError):
        target.worst({})


def test_load_response_files():
    print("wrdata case files: the exact target, then the target with 1.7 of flat gain")
    freq, values = target.load_response(CASES / "ctle_code15_exact.txt")
    assert target.fit(15, freq, values)["error_db"] < 0.01
    freq, values = target.load_response(CASES / "ctle_code15_ideal.txt")
    result = target.fit(15, freq, values)
    assert result["error_db"] == pytest.approx(20 * np.log10(1.7), abs=0.01)
    assert result["error_db"] > 1.0


@pytest.mark.parametrize("name, error, message", [
    ("ctle_garbled.txt", ValueError, "not a number"),
    ("ctle_short_band.txt", ValueError, "not 1e\\+06 to 2e\\+09 Hz"),
    ("ctle_missing.txt", OSError, "ctle_missing"),
])
def test_bad_response_files_fail(name, error, message):
    print(f"bad input {name}")
    with pytest.raises(error, match=message):
        freq, values = target.load_response(CASES / name)
        target.fit(15, freq, values)


def test_bad_inputs_fail():
    print("wrong code, NaN, zero, mismatched lengths and a missing 1 GHz point")
    with pytest.raises(ValueError):
        target.response(16, FREQ)
    with pytest.raises(ValueError):
        target.peaking_db(2.5)
    bad = np.abs(target.response(3, FREQ))
    bad[10] = np.nan
    with pytest.raises(ValueError):
        target.fit(3, FREQ, bad)
    with pytest.raises(ValueError):
        target.fit(3, FREQ, np.zeros_like(FREQ))
    with pytest.raises(ValueError):
        target.fit(3, FREQ[:-1], np.abs(target.response(3, FREQ)))
    low = FREQ[FREQ < 5e8]
    with pytest.raises(ValueError):
        target.peaking_of(low, target.response(3, low))
    high = FREQ[FREQ > 1e7]
    with pytest.raises(ValueError):
        target.peaking_of(high, target.response(3, high))


def test_spread_of_known_values():
    print("switch resistance spread, known answer and both orders")
    assert target.spread_pct([100.0, 110.0, 125.0]) == pytest.approx(25.0)
    assert target.spread_pct([125.0, 110.0, 100.0]) == pytest.approx(25.0)
    assert target.spread_pct([50.0, 100.0]) == pytest.approx(100.0)
    assert target.spread_pct([80.0, 80.0]) == 0.0


@pytest.mark.parametrize("values", [[], [100.0], [100.0, float("nan")], [100.0, 0.0], [100.0, -90.0]])
def test_bad_spread_inputs_fail(values):
    print(f"spread of {values} must fail")
    with pytest.raises(ValueError):
        target.spread_pct(values)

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


def test_fit_of_target_is_zero_after_flat_gain():
    print("target against itself with 3 dB of flat gain")
    result = target.fit(9, FREQ, target.response(9, FREQ) * 10 ** (3 / 20))
    assert result["error_db"] < 0.01
    assert result["offset_db"] == pytest.approx(3, abs=0.01)


def test_fit_of_known_step():
    print("a 1 dB step above 100 MHz gives 0.5 dB after the offset")
    for sign in (1, -1):
        step = np.where(FREQ > 1e8, sign * 1.0, 0.0)
        result = target.fit(4, FREQ, np.abs(target.response(4, FREQ)) * 10 ** (step / 20))
        assert result["error_db"] == pytest.approx(0.5, abs=0.02)
        assert result["offset_db"] == pytest.approx(0.5 * sign, abs=0.02)


def test_fit_catches_doubled_zero():
    print("code 15 with Z1 doubled")
    pz = target.poles_zeros(15)
    s = 2j * np.pi * FREQ
    z1 = 2 * 2 * np.pi * pz["z1_hz"]
    perturbed = target.response(15, FREQ) * (s + z1) / (s + z1 / 2)
    result = target.fit(15, FREQ, perturbed)
    assert result["error_db"] > 2.0
    assert result["peaking_db"] < target.peaking_of(FREQ, target.response(15, FREQ)) - 2.0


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


def test_load_response_file():
    print("wrdata case file with 1.7 of flat gain")
    freq, values = target.load_response(CASES / "ctle_code15_ideal.txt")
    result = target.fit(15, freq, values)
    assert result["error_db"] < 0.01
    assert result["offset_db"] == pytest.approx(20 * np.log10(1.7), abs=0.01)


@pytest.mark.parametrize("name", ["ctle_garbled.txt", "ctle_short_band.txt", "ctle_missing.txt"])
def test_bad_response_files_fail(name):
    print(f"bad input {name}")
    with pytest.raises((ValueError, OSError)):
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

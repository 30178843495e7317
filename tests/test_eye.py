"""Eye measurement on waveforms with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dolmen.eye import bit_errors, measure_eye, read_columns, rising_crossings, sampling_instants

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VOLT = 1e-9
TIME = 0.01 * PS


def load(name):
    wave = read_columns(CASES / f"eye_{name}_wave.csv", ["time", "v"])
    samples = read_columns(CASES / f"eye_{name}_samples.csv", ["time", "bit", "position"])
    return wave["time"], wave["v"], samples["time"], samples["bit"], samples["position"]


def test_case_a():
    print("case a")
    time, voltage, instants, bits, positions = load("a")
    eye = measure_eye(time, voltage, instants, bits, positions)

    # Levels at the instants: weakest 1 before a weaker-than-full 1, weakest 0 after
    assert eye.count == 8
    assert eye.min_one == pytest.approx(0.12, abs=VOLT)
    assert eye.max_zero == pytest.approx(-0.15, abs=VOLT)
    assert eye.height == pytest.approx(0.27, abs=VOLT)
    assert eye.centre_offset == pytest.approx(-0.015, abs=VOLT)

    # Zero crossings of the 200 ps ramps between unequal levels, worked by hand
    assert eye.span[0] == pytest.approx(-260.0 * PS, abs=TIME)
    assert eye.span[1] == pytest.approx(208.888889 * PS, abs=TIME)
    assert eye.width == pytest.approx(468.888889 * PS, abs=TIME)
    assert eye.sampling_offset == pytest.approx(-25.555556 * PS, abs=TIME)

    assert eye.height_by_position == pytest.approx({0: 0.38, 1: 0.32, 2: 0.35, 3: 0.36}, abs=VOLT)
    assert np.array_equal(eye.instants, instants)
    assert eye.worst_position == 1
    assert eye.positions[3].width == pytest.approx(492.114695 * PS, abs=TIME)
    assert eye.positions[3].sampling_offset == pytest.approx(-37.168459 * PS, abs=TIME)
    assert eye.positions[2].width == pytest.approx(716.774194 * PS, abs=TIME)


def test_case_b_is_a_reversed():
    print("case b is a reversed")
    time, voltage, instants, bits, positions = load("b")
    eye = measure_eye(time, voltage, instants, bits, positions)
    assert eye.min_one == pytest.approx(0.12, abs=VOLT)
    assert eye.max_zero == pytest.approx(-0.15, abs=VOLT)
    assert eye.height == pytest.approx(0.27, abs=VOLT)
    assert eye.span[0] == pytest.approx(-268.888889 * PS, abs=TIME)
    assert eye.span[1] == pytest.approx(200.0 * PS, abs=TIME)
    assert eye.width == pytest.approx(468.888889 * PS, abs=TIME)
    assert eye.sampling_offset == pytest.approx(-34.444444 * PS, abs=TIME)

    assert eye.height_by_position == pytest.approx({0: 0.36, 1: 0.35, 2: 0.32, 3: 0.38}, abs=VOLT)
    assert eye.worst_position == 2


def test_widest_of_three_spans():
    print("widest of three spans")
    time, voltage, instants, bits, positions = load("c")
    eye = measure_eye(time, voltage, instants, bits, positions)
    assert eye.height == pytest.approx(0.27, abs=VOLT)

    # Open from -260 to -142.5, -127.5 to 60 and 80 to 208.9 ps
    assert eye.span == pytest.approx((-127.5 * PS, 60.0 * PS), abs=TIME)
    assert eye.width == pytest.approx(187.5 * PS, abs=TIME)
    assert eye.sampling_offset == pytest.approx(-33.75 * PS, abs=TIME)


@pytest.mark.parametrize("name,span", [("d", (-260.0, 30.0)), ("e", (-140.0, 208.888889))])
def test_wider_of_two_spans_in_either_order(name, span):
    print(f"case {name}: one dip cuts the eye in two")
    time, voltage, instants, bits, positions = load(name)
    eye = measure_eye(time, voltage, instants, bits, positions)
    assert eye.height == pytest.approx(0.27, abs=VOLT)

    # Case d is open from -260 to 30 and 50 to 208.9 ps, case e from -260 to -160 and -140 to 208.9 ps
    assert eye.span == pytest.approx((span[0] * PS, span[1] * PS), abs=TIME)
    assert eye.width == pytest.approx((span[1] - span[0]) * PS, abs=TIME)
    assert eye.sampling_offset == pytest.approx((span[0] + span[1]) / 2 * PS, abs=TIME)


def test_wrong_clock_closes_the_eye():
    print("wrong clock closes the eye")
    time, voltage, instants, bits, positions = load("a")
    eye = measure_eye(time, voltage, instants + 500 * PS, bits)
    assert eye.height == pytest.approx(-0.4, abs=VOLT)
    assert eye.centre_offset == pytest.approx(0.0, abs=VOLT)

    # Only the true eye, one UI early and cut by the window, is left open
    assert eye.span == pytest.approx((-500 * PS, -291.111111 * PS), abs=TIME)
    assert eye.width == pytest.approx(208.888889 * PS, abs=TIME)
    assert eye.sampling_offset == pytest.approx(-395.555556 * PS, abs=TIME)


def test_swapped_sign_closes_the_eye():
    print("swapped sign closes the eye")
    time, voltage, instants, bits, positions = load("a")
    eye = measure_eye(time, -voltage, instants, bits, positions)
    assert eye.height == pytest.approx(-0.4, abs=VOLT)
    assert eye.width == 0.0
    assert eye.sampling_offset is None
    assert eye.span is None
    assert eye.worst_position is not None


def test_clock_crossings():
    print("clock crossings")
    clock = read_columns(CASES / "eye_clock.csv", ["time", "ck", "ckb"])
    ck = rising_crossings(clock["time"], clock["ck"], 0.9)
    ckb = rising_crossings(clock["time"], clock["ckb"], 0.9)
    assert ck == pytest.approx(np.array([250, 1250, 2250, 3250]) * PS, abs=TIME)
    assert ckb == pytest.approx(np.array([765, 1765, 2765, 3765]) * PS, abs=TIME)

    instants, odd = sampling_instants(clock["time"], clock["ck"], clock["ckb"], 0.9)
    assert instants == pytest.approx(np.array([250, 765, 1250, 1765, 2250, 2765, 3250, 3765]) * PS,
                                     abs=TIME)
    assert list(odd) == [False, True] * 4


def test_bit_errors_by_position():
    print("bit errors by position")
    sent = np.tile([1, 0, 0, 1], 8)
    decided = sent.copy()
    decided[[3, 19, 20]] ^= 1
    result = bit_errors(decided, sent)
    assert result.count == 32
    assert result.errors == 3
    assert list(result.by_position) == [0, 0, 0, 2, 1] + [0] * 11

    with pytest.raises(ValueError):
        bit_errors(decided[:-1], sent)
    with pytest.raises(ValueError):
        bit_errors(decided, sent, positions=np.full(32, 16))


def test_garbled_files_fail():
    print("missing, NaN, truncated and unsorted files, and a missing column")
    with pytest.raises(ValueError):
        read_columns(CASES / "eye_missing.csv", ["time", "v"])
    with pytest.raises(ValueError):
        read_columns(CASES / "eye_nan.csv", ["time", "v"])
    with pytest.raises(ValueError):
        read_columns(CASES / "eye_truncated.csv", ["time", "v"])
    with pytest.raises(ValueError):
        read_columns(CASES / "eye_a_wave.csv", ["time", "vout"])

    _, _, instants, bits, _ = load("a")
    wave = read_columns(CASES / "eye_unsorted.csv", ["time", "v"])
    with pytest.raises(ValueError):
        measure_eye(wave["time"], wave["v"], instants, bits)
    with pytest.raises(ValueError):
        rising_crossings(wave["time"], wave["v"], 0.0)


def garbled(name):
    time, voltage, instants, bits, positions = load("a")
    broken = voltage.copy()
    broken[50] = np.nan
    return {
        "nan_voltage": (time, broken, instants, bits, None),
        "short_time": (time[:-1], voltage, instants, bits, None),
        "short_bits": (time, voltage, instants, bits[:-1], None),
        "short_positions": (time, voltage, instants, bits, positions[:-1]),
        "unsorted_instants": (time, voltage, instants[::-1], bits[::-1], None),
        "no_instants": (time, voltage, [], [], None),
        "ones_only": (time, voltage, instants, np.ones(8), None),
        "not_bits": (time, voltage, instants, np.full(8, 2.0), None),
        "past_the_end": (time, voltage, instants + 1.3e-9, bits, None),
        "too_few_samples": (time[::40], voltage[::40], instants, bits, None),
    }[name]


@pytest.mark.parametrize("name", ["nan_voltage", "short_time", "short_bits", "short_positions",
                                  "unsorted_instants", "no_instants", "ones_only", "not_bits",
                                  "past_the_end", "too_few_samples"])
def test_garbled_arrays_fail(name):
    print("garbled arrays fail")
    with pytest.raises(ValueError):
        measure_eye(*garbled(name))


# Case files and their generators

GENERATORS = sorted(path.name for path in CASES.glob("make_*.py"))
CASE_FILES = sorted(path.name for path in CASES.iterdir() if path.is_file() and path.suffix != ".py")


def named_generator(name):
    head = (CASES / name).read_text().splitlines()[:3]
    found = [line.split("Written by tests/cases/")[1].split()[0] for line in head
             if "Written by tests/cases/" in line]
    return found[0] if found else None


@pytest.mark.parametrize("name", CASE_FILES)
def test_case_file_names_its_generator(name):
    print(f"{name} names its generator")
    generator = named_generator(name)
    assert generator in GENERATORS, f"{name} names no generator in tests/cases"


@pytest.mark.parametrize("generator", GENERATORS)
def test_generator_writes_the_committed_cases(tmp_path, generator):
    print(f"running {generator} in a scratch folder")
    shutil.copy(CASES / generator, tmp_path / generator)
    subprocess.run([sys.executable, str(tmp_path / generator)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    written = sorted(path.name for path in tmp_path.iterdir() if path.name != generator)
    assert written, f"{generator} wrote nothing"
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
        assert named_generator(name) == generator, name

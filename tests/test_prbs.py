"""PRBS7 generator and checkers."""

import numpy as np
import pytest

from dolmen.prbs import PRBS7_PERIOD, aligned_errors, check_free_running, prbs7


def bits_of(text):
    return np.array([int(c) for c in text if c in "01"], dtype=np.uint8)


# Worked from b[n] = b[n-7] xor b[n-6] with the seed's bits first, LSB first
FIRST_BITS_7F = bits_of("11111110 00000100 00011000 01010001 11100100")
FIRST_BITS_01 = bits_of("10000001 00000110 00010100")


def test_first_bits_from_seed():
    print("first bits from seed")
    assert np.array_equal(prbs7(40), FIRST_BITS_7F)
    assert np.array_equal(prbs7(24, seed=0x01), FIRST_BITS_01)


def test_period_is_127():
    print("period is 127")
    bits = prbs7(3 * PRBS7_PERIOD)
    assert np.array_equal(bits[:PRBS7_PERIOD], bits[PRBS7_PERIOD:2 * PRBS7_PERIOD])
    assert np.array_equal(bits[:PRBS7_PERIOD], bits[2 * PRBS7_PERIOD:])
    assert int(bits[:PRBS7_PERIOD].sum()) == 64

    # 127 is prime, so any shorter period would make the sequence constant
    assert not np.array_equal(bits[:PRBS7_PERIOD], np.roll(bits[:PRBS7_PERIOD], 1))


def test_bad_seed_is_refused():
    print("bad seed is refused")
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError):
            prbs7(16, seed=seed)


def test_free_running_checker_is_clean_on_prbs():
    print("free running checker is clean on prbs")
    result = check_free_running(prbs7(128, seed=0x35)[5:])
    assert result.checked == 116
    assert result.errors == 0


def test_free_running_checker_catches_an_error():
    print("free running checker catches an error")
    received = prbs7(128).copy()
    received[40] ^= 1
    result = check_free_running(received)
    assert result.errors == 3
    assert list(result.positions) == [40, 46, 47]


def test_free_running_checker_refuses_garbage():
    print("free running checker refuses garbage")
    with pytest.raises(ValueError):
        check_free_running([])
    with pytest.raises(ValueError):
        check_free_running([1, 0, 1, 1, 0, 1, 0])
    with pytest.raises(ValueError):
        check_free_running([1, 0, 2, 1, 0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        check_free_running(np.array([1, 0, np.nan, 1, 0, 1, 0, 1, 1]))


def test_aligned_comparison_finds_the_shift():
    print("aligned comparison finds the shift")
    stream = prbs7(64)
    assert aligned_errors(stream[16:32], stream, 16) == {-1: 7, 0: 0, 1: 7}
    assert aligned_errors(stream[17:33], stream, 16) == {-1: 8, 0: 7, 1: 0}

    word = stream[15:31].copy()
    word[9] ^= 1
    assert aligned_errors(word, stream, 16)[-1] == 1


def test_aligned_comparison_needs_the_neighbouring_bits():
    print("aligned comparison needs the neighbouring bits")
    stream = prbs7(32)
    with pytest.raises(ValueError):
        aligned_errors(stream[:16], stream, 0)
    with pytest.raises(ValueError):
        aligned_errors(stream[16:], stream, 16)
    with pytest.raises(ValueError):
        aligned_errors([], stream, 4)

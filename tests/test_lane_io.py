"""Lane waveform checks on synthetic waveforms."""

import numpy as np
import pytest

from dolmen import lane_io, stimulus

UI = stimulus.UI
DELAY = 0.62e-9


def nrz(sched, time, delay, swing=0.2):
    """Differential NRZ of the scheduled bits, each bit's start moved by delay."""
    diff = np.full(time.shape, -swing)
    for burst in sched.bursts:
        for start, bit in zip(burst.bit_starts, burst.bits):
            inside = (time >= start + delay) & (time < start + delay + UI)
            diff[inside] = swing if bit else -swing
    return diff


def pulse_train(time, edges, width=250e-12, high=1.8):
    wave = np.zeros(time.shape)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = high
    return wave


def make_waves(sched, words, wclk_rises, delay=DELAY):
    time = np.arange(0.0, sched.stop, 5e-12)
    columns = {"outp": nrz(sched, time, delay) / 2 + 1.3, "outn": -nrz(sched, time, delay) / 2 + 1.3,
               "ck": np.zeros(time.shape), "ckb": np.zeros(time.shape),
               "wclk": pulse_train(time, wclk_rises, width=2e-9),
               "ivdd": np.full(time.shape, -1e-3), "ivddq": np.full(time.shape, -10e-3)}

    # Hold each word on q from just before its wclk rise
    for bit in range(8):
        columns[f"q{bit}"] = np.zeros(time.shape)
    for rise, word in zip(wclk_rises, words):
        span = time >= rise - 100e-12
        for bit in range(8):
            columns[f"q{bit}"][span] = 1.8 * word[bit]
    return lane_io.Waves(time=time, columns=columns)


def group_rises(sched):
    return [burst.data_start + offset for burst in sched.bursts for offset in (5e-9, 9e-9)]


def sent_words(sched):
    return [burst.bits[group * 8:(group + 1) * 8] for burst in sched.bursts for group in range(2)]


def test_data_delay_finds_the_shift():
    print("data delay of a known shift")
    sched = lane_io.schedule(2)
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    assert lane_io.data_delay(sched, waves) == pytest.approx(DELAY, abs=4e-12)
    later = make_waves(sched, sent_words(sched), group_rises(sched), delay=2 * DELAY)
    assert lane_io.data_delay(sched, later) == pytest.approx(2 * DELAY, abs=4e-12)


def test_check_bits_counts_a_flipped_bit_by_position():
    print("one flipped bit in the second group of the second burst")
    sched = lane_io.schedule(2)
    words = [np.array(word) for word in sent_words(sched)]
    assert lane_io.check_bits(sched, make_waves(sched, words, group_rises(sched))).errors == 0
    words[3][5] ^= 1
    check = lane_io.check_bits(sched, make_waves(sched, words, group_rises(sched)))
    assert check.errors == 1
    assert check.errors_by_position[13] == 1
    assert check.bits == 32


def test_check_bits_counts_swapped_groups():
    print("groups of a burst swapped")
    sched = lane_io.schedule(2)
    words = sent_words(sched)
    swapped = [words[1], words[0], words[2], words[3]]
    expected = int(np.count_nonzero(np.array(words[0]) != np.array(words[1]))) * 2
    check = lane_io.check_bits(sched, make_waves(sched, swapped, group_rises(sched)))
    assert check.errors == expected > 0


def test_check_bits_counts_a_missing_word_clock():
    print("the second word clock of the first burst missing")
    sched = lane_io.schedule(2)
    rises = group_rises(sched)
    words = sent_words(sched)
    check = lane_io.check_bits(sched, make_waves(sched, [words[0]] + words[2:],
                                                  [rises[0]] + rises[2:]))
    assert check.errors == 8
    assert check.received[0][8:] == [None] * 8


def test_energy_of_known_currents():
    print("energy of 1 mA from VDD and 10 mA from VDDQ")
    sched = lane_io.schedule(2)
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    energy, term_power = lane_io.energy(sched, waves, 1.8, 1.2)
    duration = sum(stop - start for start, stop in lane_io.burst_windows(sched))
    assert energy == pytest.approx(1e-3 * 1.8 * duration / 32, rel=1e-3)
    assert term_power == pytest.approx(12e-3, rel=1e-3)


def test_read_waves_rejects_a_missing_vector(tmp_path):
    print("wrdata file without wclk")
    path = tmp_path / "lane.dat"
    names = ["time", "v(xlane.outp)", "v(xlane.outn)", "v(xlane.ck)", "v(xlane.ckb)"]
    names += [f"v(q{bit})" for bit in range(8)] + ["i(vvdd)", "i(vvddq)"]
    rows = np.column_stack([np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * (len(names) - 1))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows))
    with pytest.raises(ValueError, match="wclk"):
        lane_io.read_waves(path)


def test_read_waves_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        lane_io.read_waves(tmp_path / "none.dat")

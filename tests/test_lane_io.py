"""Lane waveform checks on synthetic waveforms."""

from pathlib import Path

import numpy as np
import pytest

from dolmen import eye, lane_io, stimulus

UI = stimulus.UI
STEP = 5e-12
DELAY = 0.62e-9
SWING = 0.2
CLOCK_PULSE = 300e-12
CLOCK_RAMP = 100e-12
EDGE_TOLERANCE = 0.1e-12
VOLT = 1e-9

# Core supplies of the three locked corners, in volts
SUPPLIES = {"tt": 1.8, "ss": 1.71, "ff": 1.89}

# Edges lost after the static preamble, and the slip that centres the strobe
CASES = [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (2, 0)]


def nrz(sched, time, delay, swing=SWING, notch=None):
    """Differential NRZ of the scheduled bits, each bit's start moved by delay.

    A notch (start, width) within every bit inverts it there.
    """
    diff = np.full(time.shape, -swing)
    for burst in sched.bursts:
        for start, bit in zip(burst.bit_starts, burst.bits):
            inside = (time >= start + delay) & (time < start + delay + UI)
            diff[inside] = swing if bit else -swing
            if notch:
                cut = (time >= start + delay + notch[0]) & (time < start + delay + notch[0] + notch[1])
                diff[cut] = -swing if bit else swing
    return diff


def pulse_train(time, edges, width=250e-12, high=1.8):
    wave = np.zeros(time.shape)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = high
    return wave


def clock(time, rises, vdd):
    """Return-to-zero clock pulses whose rising 50 % points fall on the given times.

    The pulses are narrower than a UI, so taking a falling crossing in place of a rising
    one moves an edge by CLOCK_PULSE.
    """
    corners_t, corners_v = [time[0]], [0.0]
    for rise in sorted(rises):
        fall = rise + CLOCK_PULSE
        corners_t += [rise - CLOCK_RAMP / 2, rise + CLOCK_RAMP / 2, fall - CLOCK_RAMP / 2,
                      fall + CLOCK_RAMP / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    assert np.all(np.diff(corners_t) > 0)
    return np.interp(time, corners_t, corners_v)


def strobe_lag(slip):
    """Lag of the strobe at the slicers that puts edge k + 2 - slip in the middle of bit k."""
    return DELAY + UI / 2 + slip * UI


def seen_edges(burst, lost, lag):
    """Strobe edges at the slicers with the rising flag, the first `lost` of them missing."""
    return burst.edges[lost:] + lag, burst.rising[lost:]


def make_waves(sched, words, wclk_rises, delay=DELAY, vdd=1.8, lost=0, slip=0, clock_shift=0.0):
    time = np.arange(0.0, sched.stop, STEP)
    lag = strobe_lag(slip) + clock_shift
    ck_rises, ckb_rises = [], []
    for burst in sched.bursts:
        edges, rising = seen_edges(burst, lost, lag)
        ck_rises += list(edges[rising])
        ckb_rises += list(edges[~rising])
    columns = {"outp": nrz(sched, time, delay) / 2 + 1.3, "outn": -nrz(sched, time, delay) / 2 + 1.3,
               "ck": clock(time, ck_rises, vdd), "ckb": clock(time, ckb_rises, vdd),
               "wclk": pulse_train(time, wclk_rises, width=2e-9, high=vdd),
               "ivdd": np.full(time.shape, -1e-3), "ivddq": np.full(time.shape, -10e-3)}

    # Hold each word on q from just before its wclk rise
    for bit in range(8):
        columns[f"q{bit}"] = np.zeros(time.shape)
    for rise, word in zip(wclk_rises, words):
        span = time >= rise - 100e-12
        for bit in range(8):
            columns[f"q{bit}"][span] = vdd * word[bit]
    return lane_io.Waves(time=time, columns=columns)


def group_rises(sched):
    return [burst.data_start + offset for burst in sched.bursts for offset in (5e-9, 9e-9)]


def sent_words(sched):
    return [burst.bits[group * 8:(group + 1) * 8] for burst in sched.bursts for group in range(2)]


def lane(vdd, lost=0, slip=0, **options):
    sched = lane_io.schedule(2, seamless=1, vdd=vdd)
    return sched, make_waves(sched, sent_words(sched), group_rises(sched), vdd=vdd, lost=lost,
                             slip=slip, **options)


def edges_match(found, expected):
    """Every burst has the expected count of edges, each within EDGE_TOLERANCE."""
    return len(found) == len(expected) and all(
        len(got) == len(want) and np.allclose(got, want, rtol=0, atol=EDGE_TOLERANCE)
        for got, want in zip(found, expected))


def instants_match(sched, instants, expected, positions):
    """Instant k of each burst sits in the middle of bit k, which it is paired with."""
    centres = np.concatenate([burst.bit_starts + DELAY + UI / 2 for burst in sched.bursts])
    bits = np.concatenate([burst.bits for burst in sched.bursts])
    return (instants.shape == centres.shape
            and np.allclose(instants, centres, rtol=0, atol=EDGE_TOLERANCE)
            and np.array_equal(expected, bits)
            and np.array_equal(positions, np.tile(np.arange(16), len(sched.bursts))))


# Burst edges

@pytest.mark.parametrize("corner", sorted(SUPPLIES))
@pytest.mark.parametrize("lost", [0, 1, 2])
def test_burst_edges_known_answer(corner, lost):
    print(f"burst edges at {corner} with {lost} edges lost")
    vdd = SUPPLIES[corner]
    sched, waves = lane(vdd, lost=lost, slip=1)
    found = lane_io.burst_edges(sched, waves, vdd)
    expected = [burst.edges[lost:] + strobe_lag(1) for burst in sched.bursts]
    assert [len(edges) for edges in found] == [18 - lost] * 2
    assert edges_match(found, expected)

    # The toggling preamble starts at 8 and 30 ns, and the lag is 1.37 ns
    first = [edges[0] - lost * UI for edges in found]
    assert first == pytest.approx([9.37e-9, 31.37e-9], rel=0, abs=EDGE_TOLERANCE)


def test_burst_edges_catch_a_shifted_strobe():
    print("burst edges of a strobe one UI late, and one picosecond late")
    sched, _ = lane(1.8)
    expected = [burst.edges + strobe_lag(0) for burst in sched.bursts]
    for shift in (UI, -UI, 1e-12):
        _, waves = lane(1.8, clock_shift=shift)
        assert not edges_match(lane_io.burst_edges(sched, waves, 1.8), expected), shift


def test_burst_edges_catch_a_lost_edge():
    print("burst edges with the first edge lost against none lost")
    sched, waves = lane(1.8, lost=1)
    expected = [burst.edges + strobe_lag(0) for burst in sched.bursts]
    assert not edges_match(lane_io.burst_edges(sched, waves, 1.8), expected)


def test_burst_edges_catch_a_swapped_edge():
    print("falling clock crossings in place of rising ones")
    sched, waves = lane(1.8)
    expected = [burst.edges + strobe_lag(0) for burst in sched.bursts]
    inverted = lane_io.Waves(time=waves.time, columns=dict(waves.columns, ck=1.8 - waves["ck"],
                                                           ckb=1.8 - waves["ckb"]))
    assert not edges_match(lane_io.burst_edges(sched, inverted, 1.8), expected)


def test_burst_edges_take_the_threshold_from_the_corner():
    print("ss clocks read at the tt threshold, and at VDDQ")
    sched, waves = lane(SUPPLIES["ss"])
    expected = [burst.edges + strobe_lag(0) for burst in sched.bursts]
    assert edges_match(lane_io.burst_edges(sched, waves, SUPPLIES["ss"]), expected)

    # A fixed 0.9 V moves each rising crossing by 45 mV of the 100 ps ramp, 2.6 ps
    assert not edges_match(lane_io.burst_edges(sched, waves, SUPPLIES["tt"]), expected)
    with pytest.raises(ValueError, match="ck runs from"):
        lane_io.burst_edges(sched, waves, 1.14)
    with pytest.raises(TypeError):
        lane_io.burst_edges(sched, waves)


# Sampling instants

@pytest.mark.parametrize("corner", sorted(SUPPLIES))
@pytest.mark.parametrize("lost,slip", CASES)
def test_sampling_instants_known_answer(corner, lost, slip):
    skip = 2 - slip - lost
    print(f"sampling instants at {corner}, {lost} edges lost, slip {slip}, skip {skip}")
    vdd = SUPPLIES[corner]
    sched, waves = lane(vdd, lost=lost, slip=slip)
    instants, expected, positions = lane_io.sampling_instants(sched, waves, skip, vdd)
    assert instants_match(sched, instants, expected, positions)

    # Bit 0 of each burst starts at 9 and 31 ns and reaches the slicers 0.62 ns later
    assert instants[[0, 16]] == pytest.approx([9.87e-9, 31.87e-9], rel=0, abs=EDGE_TOLERANCE)

    # Folded on those instants the eye opens by the whole swing
    result = eye.measure_eye(waves.time, waves.diff, instants, expected, positions)
    assert result.height == pytest.approx(2 * SWING, abs=VOLT)
    assert result.sampling_offset == pytest.approx(0.0, abs=STEP)


@pytest.mark.parametrize("lost,slip", CASES)
def test_sampling_instants_catch_an_off_by_one(lost, slip):
    skip = 2 - slip - lost
    print(f"{lost} edges lost, slip {slip}: skip {skip} against its neighbours")
    sched, waves = lane(1.8, lost=lost, slip=slip)
    for wrong in (skip - 1, skip + 1):
        if wrong < 0 or wrong + 16 > 18 - lost:
            continue
        instants, expected, positions = lane_io.sampling_instants(sched, waves, wrong, 1.8)
        assert not instants_match(sched, instants, expected, positions), wrong
        result = eye.measure_eye(waves.time, waves.diff, instants, expected)
        assert result.height == pytest.approx(-2 * SWING, abs=VOLT), wrong


def test_sampling_instants_catch_a_late_strobe_and_a_swapped_sign():
    print("strobe one UI late, then outp and outn swapped")
    sched, waves = lane(1.8, clock_shift=UI)
    instants, expected, positions = lane_io.sampling_instants(sched, waves, 2, 1.8)
    assert not instants_match(sched, instants, expected, positions)

    sched, waves = lane(1.8)
    instants, expected, positions = lane_io.sampling_instants(sched, waves, 2, 1.8)
    swapped = eye.measure_eye(waves.time, -waves.diff, instants, expected)
    assert swapped.height == pytest.approx(-2 * SWING, abs=VOLT)


def test_sampling_instants_refuse_a_lost_edge_inside_the_burst():
    print("one ckb edge missing in the middle of each burst")
    sched, waves = lane(1.8)
    ckb_rises = [edge for burst in sched.bursts
                 for edge in (burst.edges + strobe_lag(0))[~burst.rising]][:-1]
    del ckb_rises[4]
    broken = lane_io.Waves(time=waves.time,
                           columns=dict(waves.columns, ckb=clock(waves.time, ckb_rises, 1.8)))
    with pytest.raises(ValueError, match="both come from ck"):
        lane_io.sampling_instants(sched, broken, 1, 1.8)
    with pytest.raises(ValueError, match="too few"):
        lane_io.sampling_instants(sched, broken, 2, 1.8)


def test_sampling_instants_refuse_a_doubled_edge():
    print("a runt ck pulse between two edges of the first burst")
    sched, waves = lane(1.8, lost=2)
    burst = sched.bursts[0]
    runt = burst.edges[6] + strobe_lag(0) + 0.8 * UI
    broken = lane_io.Waves(time=waves.time, columns=dict(
        waves.columns, ck=np.maximum(waves["ck"], clock(waves.time, [runt], 1.8))))
    with pytest.raises(ValueError, match="both come from ck"):
        lane_io.sampling_instants(sched, broken, 0, 1.8)


def test_sampling_instants_refuse_too_many_or_too_few_edges():
    print("19 edges, 16 edges at skip 1, and a skip that is not a count")
    sched, waves = lane(1.8)
    extra = sched.bursts[1].edges[-1] + strobe_lag(0) + 2 * UI
    more = lane_io.Waves(time=waves.time, columns=dict(
        waves.columns, ck=np.maximum(waves["ck"], clock(waves.time, [extra], 1.8))))
    with pytest.raises(ValueError, match="more than 18"):
        lane_io.sampling_instants(sched, more, 2, 1.8)

    sched, waves = lane(1.8, lost=2)
    with pytest.raises(ValueError, match="too few"):
        lane_io.sampling_instants(sched, waves, 1, 1.8)
    for skip in (-1, 0.5, True):
        with pytest.raises(ValueError):
            lane_io.sampling_instants(sched, waves, skip, 1.8)
    with pytest.raises(TypeError):
        lane_io.sampling_instants(sched, waves, 0)


# Data delay

def test_data_delay_finds_the_shift():
    print("data delay of a known shift")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    assert lane_io.data_delay(sched, waves) == pytest.approx(DELAY, abs=4e-12)
    later = make_waves(sched, sent_words(sched), group_rises(sched), delay=2 * DELAY)
    assert lane_io.data_delay(sched, later) == pytest.approx(2 * DELAY, abs=4e-12)


@pytest.mark.parametrize("notch,centre", [((150e-12, 30e-12), DELAY + 90e-12),
                                          ((320e-12, 30e-12), DELAY - 90e-12)])
def test_data_delay_takes_the_longer_open_run(notch, centre):
    # A notch in every bit splits the open trials into runs of 150 and 320 ps, in both orders
    print(f"notch at {notch[0] * 1e12:.0f} ps into each bit")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    time = waves.time
    diff = nrz(sched, time, DELAY, notch=notch)
    notched = lane_io.Waves(time=time, columns=dict(waves.columns, outp=diff / 2 + 1.3,
                                                    outn=-diff / 2 + 1.3))
    assert lane_io.data_delay(sched, notched) == pytest.approx(centre, abs=4e-12)


# Bit check

def test_check_bits_counts_a_flipped_bit_by_position():
    print("one flipped bit in the second group of the second burst")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    words = [np.array(word) for word in sent_words(sched)]
    assert lane_io.check_bits(sched, make_waves(sched, words, group_rises(sched)), 1.8).errors == 0
    words[3][5] ^= 1
    check = lane_io.check_bits(sched, make_waves(sched, words, group_rises(sched)), 1.8)
    assert check.errors == 1
    assert check.errors_by_position[13] == 1
    assert check.bits == 32


def test_check_bits_counts_swapped_groups():
    print("groups of a burst swapped")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    words = sent_words(sched)
    swapped = [words[1], words[0], words[2], words[3]]
    expected = int(np.count_nonzero(np.array(words[0]) != np.array(words[1]))) * 2
    check = lane_io.check_bits(sched, make_waves(sched, swapped, group_rises(sched)), 1.8)
    assert check.errors == expected > 0


def test_check_bits_counts_a_missing_word_clock():
    print("the second word clock of the first burst missing")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    rises = group_rises(sched)
    words = sent_words(sched)
    check = lane_io.check_bits(sched, make_waves(sched, [words[0]] + words[2:],
                                                  [rises[0]] + rises[2:]), 1.8)
    assert check.errors == 8
    assert check.received[0][8:] == [None] * 8


def test_check_bits_at_the_corner_supply():
    print("words at ss levels, read at the ss supply and at VDDQ")
    sched = lane_io.schedule(2, seamless=1, vdd=SUPPLIES["ss"])
    waves = make_waves(sched, sent_words(sched), group_rises(sched), vdd=SUPPLIES["ss"])
    assert lane_io.check_bits(sched, waves, SUPPLIES["ss"]).errors == 0
    with pytest.raises(ValueError, match="wclk runs from"):
        lane_io.check_bits(sched, waves, 1.14)
    with pytest.raises(TypeError):
        lane_io.check_bits(sched, waves)


# Energy

def energy_waves(sched, shift=0.0):
    """Supply currents with one pulse across an end of a burst window on each supply."""
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    time = waves.time - shift
    ivdd = np.full(time.shape, -1e-3)
    for start, stop in [(19.75e-9, 20.25e-9), (22e-9, 24e-9), (30e-9, 31e-9)]:
        ivdd[(time >= start) & (time < stop)] -= 8e-3
    ivddq = np.full(time.shape, -10e-3)
    ivddq[(time >= 26.25e-9) & (time < 26.75e-9)] -= 20e-3
    return lane_io.Waves(time=waves.time, columns=dict(waves.columns, ivdd=ivdd, ivddq=ivddq))


# Two bursts have windows of 4.5 to 20 ns and 26.5 to 42 ns, 31 ns in all. VDD carries 1 mA
# throughout and 8 mA more for 0.25 ns and 1 ns inside them, 41 pC at 1.8 V over 32 bits. VDDQ
# carries 10 mA and 20 mA more for 0.25 ns of the 31 ns, at 1.2 V. A window end may miss one
# 5 ps sample, 45 fC or 0.1 %, while a window one UI off moves either figure by over 1.5 %.
ENERGY_PER_BIT = 1.8 * 41e-12 / 32
TERM_POWER = 1.2 * (10e-3 + 20e-3 * 0.25 / 31)
ENERGY_TOLERANCE = 2e-3


def test_energy_of_known_currents():
    print("energy and termination power in typed-in windows")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    energy, term_power = lane_io.energy(sched, energy_waves(sched), 1.8, 1.2)
    assert energy == pytest.approx(ENERGY_PER_BIT, rel=ENERGY_TOLERANCE, abs=0)
    assert term_power == pytest.approx(TERM_POWER, rel=ENERGY_TOLERANCE, abs=0)


@pytest.mark.parametrize("shift", [UI, -UI])
def test_energy_catches_a_shifted_window(shift):
    print(f"currents moved by {shift * 1e12:.0f} ps against the windows")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    energy, term_power = lane_io.energy(sched, energy_waves(sched, shift), 1.8, 1.2)
    assert energy != pytest.approx(ENERGY_PER_BIT, rel=ENERGY_TOLERANCE, abs=0)
    assert term_power != pytest.approx(TERM_POWER, rel=ENERGY_TOLERANCE, abs=0)


def test_energy_catches_swapped_supplies():
    print("VDD and VDDQ swapped")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    energy, term_power = lane_io.energy(sched, energy_waves(sched), 1.2, 1.8)
    assert energy != pytest.approx(ENERGY_PER_BIT, rel=ENERGY_TOLERANCE, abs=0)
    assert term_power != pytest.approx(TERM_POWER, rel=ENERGY_TOLERANCE, abs=0)


def test_energy_refuses_a_sparse_window():
    print("waveform sampled every 2 ns")
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    waves = energy_waves(sched)
    sparse = lane_io.Waves(time=waves.time[::400],
                           columns={name: values[::400] for name, values in waves.columns.items()})
    with pytest.raises(ValueError, match="too few samples"):
        lane_io.energy(sched, sparse, 1.8, 1.2)


# Waveform files

VECTOR_NAMES = (["time", "v(xlane.outp)", "v(xlane.outn)", "v(xlane.ck)", "v(xlane.ckb)"]
                + [f"v(q{bit})" for bit in range(8)] + ["v(wclk)", "i(vvdd)", "i(vvddq)"])


def write_wrdata(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows))


def test_read_waves_drops_repeated_times(tmp_path):
    print("wrdata file with a repeated breakpoint")
    path = tmp_path / "lane.dat"
    time = np.array([0.0, 1e-10, 1e-10, 2e-10, 3e-10])
    rows = np.column_stack([time] + [np.arange(5.0) + k for k in range(len(VECTOR_NAMES) - 1)])
    write_wrdata(path, VECTOR_NAMES, rows)
    waves = lane_io.read_waves(path)
    assert list(waves.time) == [0.0, 1e-10, 2e-10, 3e-10]
    assert list(waves["wclk"]) == [12.0, 13.0, 15.0, 16.0]
    assert list(waves.diff) == [-1.0] * 4


def test_read_waves_rejects_a_missing_vector(tmp_path):
    print("wrdata file without wclk")
    path = tmp_path / "lane.dat"
    names = [name for name in VECTOR_NAMES if name != "v(wclk)"]
    write_wrdata(path, names, np.column_stack([np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * (len(names) - 1)))
    with pytest.raises(ValueError, match="wclk"):
        lane_io.read_waves(path)


def test_read_waves_rejects_garbled_files(tmp_path):
    print("wrdata files with a NaN, a short row and no rows")
    rows = np.column_stack([np.linspace(0, 1e-9, 5)] + [np.zeros(5)] * (len(VECTOR_NAMES) - 1))
    nan = rows.copy()
    nan[2, 3] = np.nan
    write_wrdata(tmp_path / "nan.dat", VECTOR_NAMES, nan)
    write_wrdata(tmp_path / "short.dat", VECTOR_NAMES, list(rows[:4]) + [rows[4][:-1]])
    write_wrdata(tmp_path / "empty.dat", VECTOR_NAMES, [])
    for name in ["nan.dat", "short.dat", "empty.dat"]:
        with pytest.raises(ValueError):
            lane_io.read_waves(tmp_path / name)


def test_read_waves_rejects_a_missing_file(tmp_path):
    print("no wrdata file")
    with pytest.raises(ValueError):
        lane_io.read_waves(tmp_path / "none.dat")


# Seamless runs

def seamless_lane(vdd, lost=0, slip=0):
    """Two seamless pairs, the lost edges at the start of each pair only."""
    sched = lane_io.schedule(4, seamless=2, vdd=vdd)
    waves = make_waves(sched, sent_words(sched), group_rises(sched), vdd=vdd, slip=slip)
    if lost:
        lag = strobe_lag(slip)
        ck_rises, ckb_rises = [], []
        for run in lane_io.groups(sched):
            edges = np.concatenate([burst.edges for burst in run])[lost:] + lag
            rising = np.concatenate([burst.rising for burst in run])[lost:]
            ck_rises += list(edges[rising])
            ckb_rises += list(edges[~rising])
        waves.columns["ck"] = clock(waves.time, ck_rises, vdd)
        waves.columns["ckb"] = clock(waves.time, ckb_rises, vdd)
    return sched, waves


def test_groups_pair_seamless_bursts():
    print("seamless pairs grouped, gapped bursts apart")
    assert [len(run) for run in lane_io.groups(lane_io.schedule(8, vdd=1.8))] == [2, 2, 2, 2]
    assert [len(run) for run in lane_io.groups(lane_io.schedule(3, seamless=1, vdd=1.8))] == [1, 1, 1]
    assert len(lane_io.burst_windows(lane_io.schedule(4, seamless=2, vdd=1.8))) == 2


@pytest.mark.parametrize("lost, slip", CASES)
def test_sampling_instants_run_on_through_a_seamless_pair(lost, slip):
    print(f"seamless pairs, {lost} edges lost, slip {slip}")
    sched, waves = seamless_lane(1.8, lost=lost, slip=slip)
    assert instants_match(sched, *lane_io.sampling_instants(sched, waves, 2 - slip - lost, 1.8))
    for wrong in {0, 1, 2} - {2 - slip - lost}:
        try:
            found = lane_io.sampling_instants(sched, waves, wrong, 1.8)
        except ValueError:
            continue
        assert not instants_match(sched, *found)


def test_check_bits_through_seamless_pairs():
    print("words of seamless pairs, then one word clock lost in the second burst")
    sched, waves = seamless_lane(1.8)
    assert lane_io.check_bits(sched, waves, 1.8).errors == 0
    words, rises = sent_words(sched), group_rises(sched)
    broken = make_waves(sched, words[:2] + words[3:], rises[:2] + rises[3:])
    check = lane_io.check_bits(sched, broken, 1.8)
    assert check.errors > 0


def test_energy_counts_a_seamless_pair_once():
    print("energy over seamless pairs")
    # Each pair's window runs 4.5 tCK before its data to 3 tCK after, 23.5 ns, so 1 mA at
    # 1.8 V gives 1.8 V x 1 mA x 47 ns over 64 bits; windows a burst would count 62 ns
    sched = lane_io.schedule(4, seamless=2, vdd=1.8)
    waves = make_waves(sched, sent_words(sched), group_rises(sched))
    energy, term_power = lane_io.energy(sched, waves, 1.8, 1.2)
    assert energy == pytest.approx(1.8 * 1e-3 * 47e-9 / 64, rel=ENERGY_TOLERANCE, abs=0)
    assert term_power == pytest.approx(1.2 * 10e-3, rel=ENERGY_TOLERANCE, abs=0)


# Planted bugs, each applied to a copy of dolmen/lane_io.py

PLANTED = {
    "skip_off_by_one": """Deliberate test bug: each bit takes the edge after its own.
-        chosen = edges[skip:skip + length]
+        chosen = edges[skip + 1:skip + 1 + length]
""",
    "fixed_threshold": """Deliberate test bug: clocks sliced at a fixed 0.9 V.
-    return crossings(waves.time, wave, vdd / 2)
+    return crossings(waves.time, wave, 0.9)
""",
    "falling_edges": """Deliberate test bug: falling clock crossings taken for rising ones.
-    return crossings(waves.time, wave, vdd / 2)
+    return crossings(waves.time, -wave, -vdd / 2)
""",
    "bits_one_late": """Deliberate test bug: each instant paired with the bit before it.
-        expected.extend(int(bit) for member in run for bit in member.bits)
+        expected.extend(int(bit) for member in run for bit in np.roll(member.bits, 1))
""",
    "window_one_ui_late": """Deliberate test bug: burst windows start one UI late.
-    return [(run[0].data_start - WINDOW_BEFORE,
+    return [(run[0].data_start + UI - WINDOW_BEFORE,
""",
}


def planted_copy(folder, name):
    """Import a copy of lane_io with one planted bug."""
    import importlib.util

    source = Path(lane_io.__file__).read_text()
    lines = PLANTED[name].splitlines()
    assert lines[0].startswith("Deliberate test bug")
    old = "\n".join(line[1:] for line in lines[1:] if line.startswith("-"))
    new = "\n".join(line[1:] for line in lines[1:] if line.startswith("+"))
    assert source.count(old) == 1, f"{name} no longer applies to dolmen/lane_io.py"
    path = Path(folder) / f"lane_io_{name}.py"
    path.write_text(source.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"lane_io_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_answers_hold(module):
    """The known-answer checks of this file, run against one copy of lane_io."""
    for corner, lost, slip in [("ss", 0, 1), ("ff", 2, 0)]:
        vdd = SUPPLIES[corner]
        sched, waves = lane(vdd, lost=lost, slip=slip)
        expected = [burst.edges[lost:] + strobe_lag(slip) for burst in sched.bursts]
        try:
            if not edges_match(module.burst_edges(sched, waves, vdd), expected):
                return False
            if not instants_match(sched, *module.sampling_instants(sched, waves, 2 - slip - lost, vdd)):
                return False
        except ValueError:
            return False
    sched = lane_io.schedule(2, seamless=1, vdd=1.8)
    energy, term_power = module.energy(sched, energy_waves(sched), 1.8, 1.2)
    return (energy == pytest.approx(ENERGY_PER_BIT, rel=ENERGY_TOLERANCE, abs=0)
            and term_power == pytest.approx(TERM_POWER, rel=ENERGY_TOLERANCE, abs=0))


def test_known_answers_hold_on_the_product():
    print("known answers on an unchanged copy")
    assert known_answers_hold(lane_io)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_is_caught(tmp_path, name):
    print(f"planted bug {name}")
    assert not known_answers_hold(planted_copy(tmp_path, name))

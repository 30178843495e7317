"""Lane stimulus, waveforms and bit checks."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dolmen import eye, stimulus

UI = stimulus.UI
TCK = stimulus.TCK
DRIVER_NODES = {"dq": "drv_dq", "dqs_t": "drv_dqs_t", "dqs_c": "drv_dqs_c", "arm": "arm_src",
                "clr": "clr_src"}
VECTORS = {
    "outp": "v(xlane.outp)", "outn": "v(xlane.outn)", "ck": "v(xlane.ck)", "ckb": "v(xlane.ckb)",
    "wclk": "v(wclk)", "ivdd": "i(vvdd)", "ivddq": "i(vvddq)",
}
# Windows around each burst's data, wide enough for the strobe's lag at the slicers
WINDOW_BEFORE = 4.5 * TCK
WINDOW_AFTER = 3.0 * TCK


@dataclass
class Waves:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def diff(self):
        return self.columns["outp"] - self.columns["outn"]


@dataclass
class BitCheck:
    bits: int
    errors: int
    errors_by_position: list
    received: list


def schedule(bursts, *, vdd, **options):
    """The lane's reads: seamless pairs at the plan's minimum gap of 14 tCK, and clr high only at
    reset, as the logic keeps it once trained."""
    options.setdefault("clear_each", False)
    options.setdefault("seamless", 2)
    return stimulus.read_schedule(bursts, vdd=vdd, **options)


def stimulus_text(sched):
    return sched.sources(DRIVER_NODES)


def read_waves(path):
    """Read the lane's wrdata file, named by its vectors."""
    named = {name.lower(): values for name, values in eye.read_columns(path).items()}
    if "time" not in named:
        raise ValueError(f"{path} has no time column")
    time = named.pop("time")

    # Drop repeated time points at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    columns = {}
    for key, vector in list(VECTORS.items()) + [(f"q{bit}", f"v(q{bit})") for bit in range(8)]:
        if vector not in named:
            raise ValueError(f"{path} has no vector {vector}")
        columns[key] = named[vector][keep]
    columns.update({name: values[keep] for name, values in named.items()})
    return Waves(time=time[keep], columns=columns)


def crossings(time, wave, level):
    return eye.rising_crossings(time, wave, level)


def logic_crossings(waves, name, vdd):
    """Rising crossings of a full-swing node at half the corner's vdd.

    A node whose rails do not match vdd fails, so a run read with another corner's
    supply, or with VDDQ in place of VDD, is not measured.
    """
    vdd = stimulus.logic_high(vdd)
    if isinstance(vdd, str):
        raise ValueError(f"threshold of {name} needs the supply in volts, not {vdd!r}")
    wave = waves[name]
    low, high = float(np.min(wave)), float(np.max(wave))
    if low > 0.15 * vdd or not 0.85 * vdd < high < 1.15 * vdd:
        raise ValueError(f"{name} runs from {low:.3f} to {high:.3f} V, not from 0 to the "
                         f"{vdd:.3f} V supply")
    return crossings(waves.time, wave, vdd / 2)


def groups(sched):
    """Bursts grouped into seamless runs: a burst whose data starts 16 UI after the last one's
    continues its run, with no preamble and no skip between them."""
    runs = []
    for burst in sched.bursts:
        follows = runs and abs(burst.data_start - runs[-1][-1].data_start
                               - stimulus.BURST_LENGTH * UI) < stimulus.RESOLUTION * 1e3
        if follows:
            runs[-1].append(burst)
        else:
            runs.append([burst])
    return runs


def burst_windows(sched):
    """Windows around each seamless run's data, one a run."""
    return [(run[0].data_start - WINDOW_BEFORE,
             run[-1].data_start + stimulus.BURST_LENGTH * UI + WINDOW_AFTER)
            for run in groups(sched)]


def burst_edges(sched, waves, vdd):
    """Rising edges of ck and ckb at the slicers, sorted, for each seamless run."""
    edges = np.sort(np.concatenate([logic_crossings(waves, "ck", vdd),
                                    logic_crossings(waves, "ckb", vdd)]))
    return [edges[(edges >= start) & (edges < stop)] for start, stop in burst_windows(sched)]


def data_delay(sched, waves, search=(0.0, 2e-9), step=2e-12):
    """Delay from the far-end bit start to the start of the open eye's centre less half a UI.

    Each bit is sampled at its start plus a trial delay plus half a UI; the
    delay is the centre of the span of trial delays over which every bit is
    read right, or, when no delay reads every bit right, the one with the
    largest mean signed margin.
    """
    starts = np.concatenate([burst.bit_starts for burst in sched.bursts])
    signs = np.concatenate([2 * burst.bits.astype(float) - 1 for burst in sched.bursts])
    trials = np.arange(search[0], search[1], step)
    diff = waves.diff
    margins = np.array([np.min(signs * np.interp(starts + delay + UI / 2, waves.time, diff))
                        for delay in trials])
    means = np.array([np.mean(signs * np.interp(starts + delay + UI / 2, waves.time, diff))
                      for delay in trials])
    open_span = trials[margins > 0]
    if open_span.size:
        # Take the longest run of open trials
        runs = np.split(open_span, np.nonzero(np.diff(open_span) > 1.5 * step)[0] + 1)
        best = max(runs, key=len)
        return float((best[0] + best[-1]) / 2)
    return float(trials[np.argmax(means)])


def check_bits(sched, waves, vdd):
    """Words at the deser's outputs on each rise of wclk, against the bits sent."""
    rises = logic_crossings(waves, "wclk", vdd)
    errors_by_position = [0] * stimulus.BURST_LENGTH
    received = []
    errors = 0
    for run, (start, stop) in zip(groups(sched), burst_windows(sched)):
        run_rises = rises[(rises >= start) & (rises < stop + 2 * TCK)]
        for number, burst in enumerate(run):
            word = []
            for group in range(2 * number, 2 * number + 2):
                if group < len(run_rises):
                    sample = run_rises[group]
                    word += [int(np.interp(sample, waves.time, waves[f"q{bit}"]) > vdd / 2)
                             for bit in range(8)]
                else:
                    word += [None] * 8
            received.append(word)
            for position, (got, sent) in enumerate(zip(word, burst.bits)):
                if got != int(sent):
                    errors += 1
                    errors_by_position[position] += 1
        errors += 8 * max(0, len(run_rises) - 2 * len(run))
    bits = stimulus.BURST_LENGTH * len(sched.bursts)
    return BitCheck(bits=bits, errors=errors, errors_by_position=errors_by_position,
                    received=received)


def sampling_instants(sched, waves, skip, vdd):
    """Slicer sampling instants with the bit that each one takes, for a skip count.

    The skip counts the edges that reach the slicers, as the deser does, and
    edge skip + k samples bit k of a seamless run, whose bursts follow each other with no
    skip between them.
    """
    if isinstance(skip, bool) or int(skip) != skip or skip < 0:
        raise ValueError(f"skip {skip!r} is not a count of edges")
    skip = int(skip)
    ck = logic_crossings(waves, "ck", vdd)
    instants, expected, positions = [], [], []
    for run, edges in zip(groups(sched), burst_edges(sched, waves, vdd)):
        burst = run[0]
        length = stimulus.BURST_LENGTH * len(run)
        if len(edges) < skip + length or len(edges) > length + 2:
            raise ValueError(f"burst at {burst.data_start * 1e9:.1f} ns has {len(edges)} "
                             f"sampling edges, too few for a skip of {skip} or more than {length + 2}")
        chosen = edges[skip:skip + length]

        # Refuse a lost or doubled edge inside the burst, which would move every later bit
        on_ck = np.isin(chosen, ck)
        if np.any(on_ck[1:] == on_ck[:-1]):
            first = int(np.flatnonzero(on_ck[1:] == on_ck[:-1])[0])
            raise ValueError(f"burst at {burst.data_start * 1e9:.1f} ns: sampling edges {first} and "
                             f"{first + 1} both come from {'ck' if on_ck[first] else 'ckb'}")
        instants.extend(chosen)
        expected.extend(int(bit) for member in run for bit in member.bits)
        positions.extend(list(range(stimulus.BURST_LENGTH)) * len(run))
    return np.array(instants), np.array(expected), np.array(positions)


def energy(sched, waves, vdd, vddq):
    """VDD energy per bit over the windows of the seamless runs, and the mean VDDQ power in them."""
    total_vdd = total_vddq = duration = 0.0
    for start, stop in burst_windows(sched):
        span = (waves.time >= start) & (waves.time <= stop)
        if np.count_nonzero(span) < 10:
            raise ValueError(f"too few samples between {start} and {stop}")
        time = waves.time[span]
        total_vdd += np.trapezoid(-waves["ivdd"][span] * vdd, time)
        total_vddq += np.trapezoid(-waves["ivddq"][span] * vddq, time)
        duration += time[-1] - time[0]
    bits = stimulus.BURST_LENGTH * len(sched.bursts)
    return total_vdd / bits, total_vddq / duration


def plot_eye(waves, result, sched, path, title):
    """Eye at the slicer input, folded on the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for instant in result.instants:
        span = (waves.time > instant - UI) & (waves.time < instant + UI)
        axes.plot((waves.time[span] - instant) * 1e12, waves.diff[span] * 1e3, color="tab:blue",
                  alpha=0.25, linewidth=0.6)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.03, f"height {result.height * 1e3:.0f} mV, width {result.width / UI:.2f} UI",
              transform=axes.transAxes, fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)

    # Keep the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)

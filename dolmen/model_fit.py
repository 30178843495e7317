"""Model parameters from the block benches."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen import prbs, spice  # noqa: E402

UI = 500e-12
SAMPLES_PER_UI = 32
SAMPLE = UI / SAMPLES_PER_UI
CODES = 16
DELAY_CODES = 128
ROUTES = (6, 8, 25)
PULSE_DECK = ROOT / "model" / "route_pulse.sp"
PULSE_START = 1e-9
PULSE_FLOOR_V = 0.5e-3
PULSE_MIN_UI = 8
PULSE_MAX_UI = 56
STEP_SETTLED = 29e-9
# The CTLE is fitted and judged up to 2 GHz, twice the Nyquist frequency and the band of its
# target curve. Above it the extracted CTLE falls faster than three poles follow (1.1 dB off at
# 4 GHz at ss when the fit ran to 4 GHz).
FIT_BAND_HZ = (1e6, 2e9)
# The read latency is a protocol setting of the testbench's memory, not a circuit figure
READ_LATENCY_PS = 16000.0
EARLY_SAMPLES = 12
TCK_PS = 1000.0

# The CL120E corners scaled to 2 GBd, a starting point for every code's fit
START_P1_HZ = 1.0e9
START_P2_HZ = 531e6
START_PLF_HZ = 45.2e6
START_Z1_HZ = np.linspace(348e6, 151e6, CODES)

# Figures the fit takes from the block benches
BLOCK_FIGURES = ["term_code", "term_ohm"] + [f"term_ohm_code{code}" for code in range(16)] + [
                 "pod_ron_ohm", "dqs_rx_delay_ps", "dqs_rx_pre_delay_ns", "dqs_rx_hysteresis_v",
                 "dqs_rx_pre_threshold_v", "dqs_gate_delay_ps", "dqs_gate_min_open_low_tck",
                 "dqs_gate_pre_to_open_ns",
                 "slicer_offset_v", "slicer_aperture_ps", "deser_setup_ps", "deser_wclk_delay_ps",
                 "deser_wclk_width_ps", "open_d_extra_fall_ps", "open_d_lead_code0_ps"]

# Where each figure comes from, for the message on a missing one
FIGURE_BENCH = {"dqs_rx_hysteresis_v": "the dqs_rx bench's input sweep",
                "dqs_rx_pre_threshold_v": "the dqs_rx bench's input sweep",
                "dqs_gate_min_open_low_tck": "the dqs_gate bench's sweep of the low of pre",
                "dqs_gate_pre_to_open_ns": "the dqs_gate bench's transient run",
                "slicer_offset_v": "the slicer input ramp at the CTLE's output common mode",
                "slicer_aperture_ps": "the slicer step sweep at the CTLE's output common mode",
                "deser_setup_ps": "the deser bench", "deser_wclk_delay_ps": "the deser bench",
                "deser_wclk_width_ps": "the deser bench"}


def log(message):
    print(f"[model_fit] {message}", file=sys.stderr, flush=True)


# Tables and figures

def read_columns(path):
    """Numeric columns of a text file with an optional header line of names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    names, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.replace(",", " ").split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if names is None and not rows:
                names = [field.lower() for field in fields]
                continue
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(values)} columns, not {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of numbers")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if names is not None and len(names) != table.shape[1]:
        raise ValueError(f"{path}: {len(names)} names for {table.shape[1]} columns")
    return names, table


def read_figures(path):
    """`name = number` lines of a bench's output."""
    figures = spice.parse_figures(Path(path).read_text())
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def slicer_delay(figures):
    """The slicers' clock to output on 300 mV, the size of the lane's data at the slicer input.

    The worst of both common modes where both gave every edge, else the worst of those that did.
    """
    if "slicer_clk_to_q_300mv_ps" in figures:
        return figures["slicer_clk_to_q_300mv_ps"]
    found = [value for name, value in figures.items()
             if name.startswith("slicer_clk_to_q_300mv_cm") and math.isfinite(value)]
    if not found:
        raise KeyError("the slicer bench gave no clock to output on 300 mV at any common mode")
    return max(found)


def need(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError("figures missing: " + ", ".join(
            f"{name} (from {FIGURE_BENCH[name]})" if name in FIGURE_BENCH else name
            for name in missing))
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"figures not finite: {', '.join(bad)}")


# CTLE

def load_ctle_response(path):
    """Frequency and complex response of one code.

    Takes ngspice's wrdata of frequency, real and imaginary part, or frequency, magnitude and
    phase when the header names them (dB and degrees where the names say so).
    """
    names, table = read_columns(path)
    if table.shape[1] != 3:
        raise ValueError(f"{path}: {table.shape[1]} columns, not 3")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError(f"{path}: frequencies are not positive and rising")
    second, third = (names or ["", "", ""])[1:]
    if "ph" in third or "arg" in third:
        magnitude = 10 ** (table[:, 1] / 20) if "db" in second else table[:, 1]
        phase = np.radians(table[:, 2]) if "deg" in third else table[:, 2]
        if "deg" not in third and "rad" not in third and np.max(np.abs(phase)) > 2 * np.pi:
            phase = np.radians(phase)
        values = magnitude * np.exp(1j * phase)
    else:
        values = table[:, 1] + 1j * table[:, 2]
    if np.any(np.abs(values) <= 0):
        raise ValueError(f"{path}: a zero response")
    return freq, values


def ctle_response(corners, freq):
    """Complex response of the fitted form, pure delay included."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w = {name: 2 * np.pi * corners[f"{name}_hz"] for name in ("z1", "zlf", "p1", "p2", "plf")}
    shape = (s + w["z1"]) * (s + w["zlf"]) / ((s + w["p1"]) * (s + w["p2"]) * (s + w["plf"]))
    dc = w["z1"] * w["zlf"] / (w["p1"] * w["p2"] * w["plf"])
    return corners["dc_gain"] * shape / dc * np.exp(-s * corners["delay_ps"] * 1e-12)


def fit_ctle_code(freq, values, start_z1_hz=250e6, band=FIT_BAND_HZ):
    """Fit K (s+z1)(s+zlf) / ((s+p1)(s+p2)(s+plf)) e^(-s delay) on magnitude and phase.

    The residual is the complex log of the ratio of model to measurement, so its real part is the
    gain error in nepers and its imaginary part the phase error in radians, weighted alike.
    """
    from scipy.optimize import least_squares

    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if not np.iscomplexobj(values):
        raise ValueError("the CTLE fit needs the complex response")
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise ValueError(f"response covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (freq >= band[0]) & (freq <= band[1])
    freq, values = freq[inside], values[inside]
    names = ("z1_hz", "zlf_hz", "p1_hz", "p2_hz", "plf_hz")

    # Unwrap the measured phase against the fitted one through the log of the ratio
    def corners_of(x):
        return dict(zip(names, np.exp(x[:5])), dc_gain=float(np.exp(x[5])), delay_ps=float(x[6]))

    def residual(x):
        ratio = ctle_response(corners_of(x), freq) / values
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    starts = []
    for delay in (0.0, 50.0, 150.0):
        first = np.log([start_z1_hz, START_PLF_HZ * 0.9, START_P1_HZ, START_P2_HZ, START_PLF_HZ])
        starts.append(np.concatenate([first, [np.log(abs(values[0])), delay]]))
    low = np.concatenate([np.full(5, np.log(1e5)), [-np.inf, -500.0]])
    high = np.concatenate([np.full(5, np.log(1e11)), [np.inf, 1000.0]])
    best = None
    for first in starts:
        result = least_squares(residual, first, bounds=(low, high), x_scale="jac", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    corners = corners_of(best.x)
    ratio = ctle_response(corners, freq) / values
    corners["mag_error_db"] = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    corners["phase_error_deg"] = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    return corners


def fit_ctle(folder, tolerance_db=1.0, tolerance_deg=10.0):
    """Fit every code's response file in a CTLE run folder."""
    folder = Path(folder)
    fits = []
    for code in range(CODES):
        freq, values = load_ctle_response(folder / f"ctle_ac_code{code}")
        result = fit_ctle_code(freq, values, START_Z1_HZ[code])
        if result["mag_error_db"] > tolerance_db or result["phase_error_deg"] > tolerance_deg:
            raise ValueError(f"CTLE code {code}: fit misses by {result['mag_error_db']:.2f} dB and "
                             f"{result['phase_error_deg']:.1f} degrees")
        log(f"ctle code {code:2d}: DC {20 * np.log10(result['dc_gain']):6.2f} dB, "
            f"z1 {result['z1_hz'] / 1e6:6.0f} p1 {result['p1_hz'] / 1e6:6.0f} "
            f"p2 {result['p2_hz'] / 1e6:6.0f} zlf {result['zlf_hz'] / 1e6:5.1f} "
            f"plf {result['plf_hz'] / 1e6:5.1f} MHz, delay {result['delay_ps']:6.1f} ps, "
            f"error {result['mag_error_db']:.2f} dB {result['phase_error_deg']:.1f} deg")
        fits.append(result)
    return fits


# Routes

PULSE_WIDTHS = {"pulse": "500p", "step": "30n"}
# The lone pulse gives only the main lobe, up to 1.5 UI past its peak, and the step the tail
# until it has settled, so each run ends soon after what is taken from it
PULSE_STOPS = {"pulse": "8n", "step": "31n"}
# The step settles slowly; at tt its pulses at 10 ps kept within 0.01 mV of those at 5 ps
PULSE_TMAX = {"pulse": "5p", "step": "10p"}


def run_route_pulse(corner, folder, name, term_code, cpad_near):
    """The lone-UI pulse or the long step (name) through each route, in one run folder."""
    log(f"route {name} at {corner}, termination code {term_code}")
    spice.run_deck(PULSE_DECK, folder, corner,
                   {"term_code": int(term_code), "cpad_near": f"{cpad_near:.4g}",
                    "width": PULSE_WIDTHS[name], "tstop": PULSE_STOPS[name],
                    "tmax": PULSE_TMAX[name]}, timeout=2400,
                   expect=["route_pulse_idle_v"])


def run_route_pulses(corner, folder, term_code, cpad_near):
    """Lone-UI pulse and long step through each route, written to two run folders."""
    folder = Path(folder)
    for name in PULSE_WIDTHS:
        run_route_pulse(corner, folder / name, name, term_code, cpad_near)
    return folder


def route_pulses(pulse_file, step_file):
    """Pulse drop of each route and line kind at 32 samples a UI, and the idle levels.

    The drop is the idle level less the pad, sampled from the leading 50 % point of the pulse
    at the driver input. Its main lobe is the lone pulse's. From 1.5 UI past the peak on, its
    tail is the long step's difference over one UI, because the pod driver's source is open
    while it is off, so a lone pulse's tail does not add up to the level of a long run.
    """
    names, table = read_columns(pulse_file)
    if names is None:
        raise ValueError(f"{pulse_file}: no header of vector names")
    step_names, step_table = read_columns(step_file)
    if step_names is None:
        raise ValueError(f"{step_file}: no header of vector names")
    columns = dict(zip(names, table.T))
    step_columns = dict(zip(step_names, step_table.T))
    grid = PULSE_START + SAMPLE * np.arange(int((step_columns["time"][-1] - PULSE_START) / SAMPLE))
    routes = {}
    for route in ROUTES:
        entry = {"idle": [], "pulse": [], "step_error": []}
        for kind, line in enumerate(("dq", "dqs_t", "dqs_c")):
            vector = f"v({line}{route})"
            if vector not in columns or vector not in step_columns:
                raise ValueError(f"route {route}: no vector {vector} in the pulse and step runs")
            idle_span = (columns["time"] > 0.2e-9) & (columns["time"] < PULSE_START - 0.1e-9)
            idle = float(np.mean(columns[vector][idle_span]))
            entry["idle"].append(idle)
            if kind == 2:
                continue
            lone = idle - np.interp(grid, columns["time"], columns[vector])
            step = idle - np.interp(grid, step_columns["time"], step_columns[vector])
            if np.max(lone) < 0.02:
                raise ValueError(f"route {route}: the {line} pulse drops only {np.max(lone) * 1e3:.1f} mV")
            settled = int(STEP_SETTLED / SAMPLE)
            if settled >= len(step) or np.std(step[settled - SAMPLES_PER_UI:settled]) > 0.01:
                raise ValueError(f"route {route}: the {line} step has not settled or has ended")
            split = int(np.argmax(lone)) + 3 * SAMPLES_PER_UI // 2
            if grid[split] > columns["time"][-1]:
                raise ValueError(f"route {route}: the {line} pulse run ends before its main lobe")
            tail = step[SAMPLES_PER_UI:settled + 1] - step[:settled + 1 - SAMPLES_PER_UI]
            entry["pulse"].append(np.concatenate([lone[:split], tail[split - SAMPLES_PER_UI:]]))
            entry["level"] = entry.get("level", []) + [float(step[settled])]

        # Keep the pulse until its tail stays under the floor
        pulse = entry["pulse"][0]
        loud = np.nonzero(np.abs(pulse) > PULSE_FLOOR_V)[0]
        length = int(np.clip(math.ceil((loud[-1] + 1) / SAMPLES_PER_UI) + 1, PULSE_MIN_UI, PULSE_MAX_UI))
        entry["ui"] = length
        entry["pulse"] = [np.pad(p, (0, max(0, length * SAMPLES_PER_UI - len(p))))[:length * SAMPLES_PER_UI]
                          for p in entry["pulse"]]

        # Compare a long run's sum of pulses with the step's last level
        for kind in range(2):
            summed = np.sum(entry["pulse"][kind].reshape(length, SAMPLES_PER_UI), axis=0)
            entry["step_error"].append(float(np.max(np.abs(summed - entry["level"][kind]))
                                             / entry["level"][kind]))
        routes[route] = entry
        log(f"route {route} dB: pulse peak {np.max(entry['pulse'][0]) * 1e3:.0f} mV at "
            f"{np.argmax(entry['pulse'][0]) * SAMPLE * 1e12:.0f} ps, {length} UI kept, idle "
            + ", ".join(f"{level:.4f}" for level in entry["idle"]) + " V, long run against step "
            + ", ".join(f"{100 * e:.1f} %" for e in entry["step_error"]))
    return routes


# The model's own waveforms, with the same equations as the SystemVerilog

def bilinear_ctle(corners):
    """Numerator and denominator in z of the fitted form at the sample rate, no delay."""
    from scipy.signal import bilinear_zpk, zpk2tf

    w = {name: 2 * np.pi * corners[f"{name}_hz"] for name in ("z1", "zlf", "p1", "p2", "plf")}
    gain = corners["dc_gain"] * w["p1"] * w["p2"] * w["plf"] / (w["z1"] * w["zlf"])
    zeros, poles, k = bilinear_zpk([-w["z1"], -w["zlf"]], [-w["p1"], -w["p2"], -w["plf"]], gain,
                                   1 / SAMPLE)
    return zpk2tf(zeros, poles, k)


def line_wave(pulse, idle, pulls, lead_ui=4):
    """Pad voltage of one line for a sequence of far-end slots (True pulls low)."""
    pulls = np.asarray(pulls, dtype=float)
    slots = len(pulls) + lead_ui
    drive = np.zeros(slots * SAMPLES_PER_UI)
    drive[lead_ui * SAMPLES_PER_UI::SAMPLES_PER_UI][:len(pulls)] = pulls
    drop = np.convolve(drive, pulse)[:slots * SAMPLES_PER_UI]
    time_axis = (np.arange(slots * SAMPLES_PER_UI) - lead_ui * SAMPLES_PER_UI) * SAMPLE
    return time_axis, idle - drop


def ctle_wave(pad, vref, corners, trim_ps=0.0, limit_v=0.0):
    """CTLE output for a pad waveform on the sample grid, with its delay and trim.

    A limit above zero compresses the input as a differential pair does, limit tanh(x / limit).
    """
    from scipy.signal import lfilter, lfilter_zi

    b, a = bilinear_ctle(corners)
    x = pad - vref
    if limit_v > 0:
        x = limit_v * np.tanh(x / limit_v)
    y = lfilter(b, a, x, zi=lfilter_zi(b, a) * x[0])[0]
    shift = (corners["delay_ps"] + trim_ps) * 1e-12 / SAMPLE
    index = np.arange(len(y)) - shift
    return np.interp(index, np.arange(len(y)), y)


def burst_slots(bits):
    """Far-end DQ and DQS_t, DQS_c pulls of one read, from the preamble to the idle after it."""
    bits = np.asarray(bits, dtype=int)
    dq = np.concatenate([np.zeros(6), 1 - bits, np.zeros(8)])
    t = np.concatenate([[1, 1, 1, 1, 0, 1], np.arange(16) % 2, [1], np.zeros(7)])
    c = np.concatenate([[0, 0, 0, 0, 1, 0], 1 - np.arange(16) % 2, [0], np.zeros(7)])
    return dq, t, c


def crossings(time_axis, wave, level=0.0):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index]), above[index + 1]


def model_timing(routes, fits, ctle_code, route=6, vref=None, vddq=1.2, limit_v=0.0):
    """DQ delay and DQS crossings of the model on one burst, far-end bit start as time zero.

    Returns the DQ delay as the lane defines it (far-end bit start to the start of the open
    eye's centre less half a UI), the DQ pad to CTLE output delay, and the mean time of the DQS
    pad crossings of the burst's data edges.
    """
    vref = 0.75 * vddq if vref is None else vref
    entry = routes[route]
    bits = prbs.prbs7(16)
    dq, t, c = burst_slots(bits)
    time_axis, pad = line_wave(entry["pulse"][0], entry["idle"][0], dq)
    _, pad_t = line_wave(entry["pulse"][1], entry["idle"][1], t)
    _, pad_c = line_wave(entry["pulse"][1], entry["idle"][2], c)
    out = ctle_wave(pad, vref, fits[ctle_code], limit_v=limit_v)
    start = 6 * UI

    # Data eye as the lane measures it
    starts = start + UI * np.arange(16)
    signs = 2 * bits.astype(float) - 1
    trials = np.arange(0.0, 2e-9, 1e-12)
    margins = np.array([np.min(signs * np.interp(starts + delay + UI / 2, time_axis, out))
                        for delay in trials])
    open_trials = trials[margins > 0]
    if open_trials.size == 0:
        raise ValueError(f"the model's eye on route {route} at CTLE code {ctle_code} is closed")
    runs = np.split(open_trials, np.nonzero(np.diff(open_trials) > 1.5e-12)[0] + 1)
    longest = max(runs, key=len)
    dq_delay = float((longest[0] + longest[-1]) / 2)

    # DQ pad to CTLE output, crossing for crossing in order
    pad_times, _ = crossings(time_axis, pad, vref)
    out_times, _ = crossings(time_axis, out, 0.0)
    if len(pad_times) != len(out_times) or not len(pad_times):
        raise ValueError(f"the model's DQ pad crosses Vref {len(pad_times)} times and its CTLE "
                         f"output crosses zero {len(out_times)} times")
    pad_to_out = float(np.mean(out_times - pad_times))

    # DQS pad crossings in order, the first two from the toggling preamble
    dqs_times, _ = crossings(time_axis, pad_t - pad_c, 0.0)
    dqs_times = dqs_times[dqs_times > start - 3 * UI]
    if len(dqs_times) < 18:
        raise ValueError(f"the model's DQS crosses zero {len(dqs_times)} times in a burst, not 18")
    edges = dqs_times[2:18] - starts
    return {"dq_delay": dq_delay, "pad_to_out": pad_to_out, "dqs_cross": float(np.mean(edges))}


# Parameters

def strobe_table(source):
    """The 128 delays of the strobe delay in ps, from a list or a table file in a run folder."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if path.is_dir():
            found = sorted(path.rglob("strobe_dly_codes.txt")) or sorted(path.rglob("*table*.txt"))
            if not found:
                raise FileNotFoundError(f"{path}: no strobe delay table file")
            path = found[0]
        _, table = read_columns(path)
        if table.shape[1] < 2:
            raise ValueError(f"{path}: the table needs code and delay columns")
        codes = table[:, 0].astype(int)
        if sorted(codes) != list(range(DELAY_CODES)):
            raise ValueError(f"{path}: codes are not 0 to 127 once each")
        values = table[np.argsort(codes), 1]
    else:
        values = np.asarray(source, dtype=float)
    if values.shape != (DELAY_CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"the strobe delay table has {values.size} finite codes, not 128")
    if np.any(np.diff(values) <= 0):
        log("the strobe delay table is not monotonic")
    return [float(value) for value in values]


def chain_timing(folder, corner):
    """Strobe and DQ timing of one burst from the strobe chain bench's waveforms.

    Times are from the far-end edge or bit start, as the lane's lag run gives them: the DQ path
    delay to the start of the CTLE output's eye (its centre less half a UI), the mean ck and ckb
    time of the data edges, the lag between them, the DQS pad crossing, and the skew of ckb
    behind ck. The CTLE code is the run's own, read from its parameters.
    """
    from dolmen import eye, stimulus

    folder = Path(folder)
    columns = {name.lower(): values for name, values in eye.read_columns(folder / "chain.dat").items()}
    vectors = ["time", "v(dq)", "v(vref)", "v(dqs_t)", "v(dqs_c)", "v(outp)", "v(outn)", "v(ck)", "v(ckb)"]
    missing = [name for name in vectors if name not in columns]
    if missing:
        raise ValueError(f"{folder}/chain.dat has no {', '.join(missing)}")
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    t = columns["time"][keep]
    wave = {name: columns[name][keep] for name in vectors[1:]}
    match = re.search(r"ctle_code\s*=\s*(\d+)", (folder / "params.spice").read_text())
    if not match:
        raise ValueError(f"{folder}/params.spice names no CTLE code")
    vdd = spice.CORNERS[corner]["vdd"]
    burst = stimulus.read_schedule(1, vdd=vdd).bursts[0]

    # DQS pad crossings and clock edges of the data edges, in order
    pad_times, _ = crossings(t, wave["v(dqs_t)"] - wave["v(dqs_c)"], 0.0)
    pad_times = pad_times[pad_times > burst.edges[0]]
    ck, ck_up = crossings(t, wave["v(ck)"], vdd / 2)
    ckb, ckb_up = crossings(t, wave["v(ckb)"], vdd / 2)
    rises = np.sort(np.concatenate([ck[ck_up], ckb[ckb_up]]))
    rises = rises[(rises > burst.edges[0]) & (rises < burst.edges[-1] + 6e-9)]
    if len(pad_times) < 18 or len(rises) < 16:
        raise ValueError(f"the chain run has {len(pad_times)} DQS pad crossings and "
                         f"{len(rises)} clock edges in its burst")
    data_edges = burst.edges[-16:]
    clock = rises[-16:] - data_edges
    pad = pad_times[2:18] - data_edges
    insertion = clock - pad

    # DQ eye at the CTLE output, as the lane's lag run finds it
    out = wave["v(outp)"] - wave["v(outn)"]
    signs = 2 * burst.bits.astype(float) - 1
    trials = np.arange(0.0, 2.5e-9, 1e-12)
    margins = np.array([np.min(signs * np.interp(burst.bit_starts + d + UI / 2, t, out)) for d in trials])
    open_trials = trials[margins > 0]
    if open_trials.size == 0:
        raise ValueError("the chain run's CTLE output has no open eye")
    runs = np.split(open_trials, np.nonzero(np.diff(open_trials) > 1.5e-12)[0] + 1)
    longest = max(runs, key=len)
    dq_delay = float((longest[0] + longest[-1]) / 2)
    return {"ctle_code": int(match.group(1)), "dq_path_delay_ps": dq_delay * 1e12,
            "time": t - burst.data_start, "out": out, "bits": burst.bits.copy(),
            "strobe_lag_ps": float(np.mean(clock) - dq_delay) * 1e12,
            "dqs_pad_ps": float(np.mean(pad)) * 1e12,
            "strobe_insertion_ps": float(np.mean(insertion)) * 1e12,
            "ckb_skew_ps": float(np.mean(insertion[1::2]) - np.mean(insertion[0::2])) * 1e12}


def fit_input_limit(routes, fits, chain, vref):
    """The CTLE's input limit that brings the model's output nearest the chain run's.

    The model's burst is shifted in time to its best match at each trial limit, so the limit
    is judged on levels, not on delay. Returns the limit and the RMS error over the burst.
    """
    dq, _, _ = burst_slots(chain["bits"])
    time_axis, pad = line_wave(routes[6]["pulse"][0], routes[6]["idle"][0], dq)
    time_axis = time_axis - 6 * UI
    window = (chain["time"] > -2 * UI) & (chain["time"] < 20 * UI)
    measured = chain["out"][window]
    best = None
    for limit in np.concatenate([[0.0], np.arange(0.1, 1.01, 0.01)]):
        out = ctle_wave(pad, vref, fits[chain["ctle_code"]], limit_v=limit)
        for shift in np.arange(-300e-12, 300e-12, 5e-12):
            error = np.sqrt(np.mean((np.interp(chain["time"][window] - shift, time_axis, out)
                                     - measured) ** 2))
            if best is None or error < best[1]:
                best = (float(limit), float(error), float(shift))
    log(f"CTLE input limit {best[0]:.2f} V: the model's output is {best[1] * 1e3:.1f} mV RMS from "
        f"the chain run's at code {chain['ctle_code']}")
    return best[0], best[1]


def burst_eye(time_axis, wave, bits, step=2e-12):
    """Largest worst-bit margin of one burst over a scan of the sampling phase, and the open span."""
    signs = 2 * np.asarray(bits, dtype=float) - 1
    starts = UI * np.arange(len(signs))
    trials = np.arange(0.0, 2.5e-9, step)
    margins = np.array([np.min(signs * np.interp(starts + d + UI / 2, time_axis, wave)) for d in trials])
    return float(np.max(margins)), float(np.sum(margins > 0) * step)


def chain_eye(routes, fits, chain, vref, limit_v):
    """One burst's eye at the CTLE output, the chain run's against the model's at the same code."""
    dq, _, _ = burst_slots(chain["bits"])
    time_axis, pad = line_wave(routes[6]["pulse"][0], routes[6]["idle"][0], dq)
    out = ctle_wave(pad, vref, fits[chain["ctle_code"]], limit_v=limit_v)
    measured = burst_eye(chain["time"], chain["out"], chain["bits"])
    model = burst_eye(time_axis - 6 * UI, out, chain["bits"])
    log(f"one burst at CTLE code {chain['ctle_code']}: {measured[0] * 1e3:.1f} mV on transistors, "
        f"{model[0] * 1e3:.1f} mV in the model")
    return measured, model


def lag_ctle_code(figures):
    """The CTLE code of the lag run: peaking nearest the route's loss plus 0.5 dB of pads."""
    names = [f"ctle_peak_code{code}_db" for code in range(CODES)] + ["route_loss_db"]
    need(figures, names)
    return min(range(CODES), key=lambda code: abs(figures[f"ctle_peak_code{code}_db"]
                                                   - figures["route_loss_db"] - 0.5))


def sweep_log_delays(folder):
    """Per-code delays printed in the strobe delay sweep's logs, for a sweep that failed later.

    Returns the 128 delays and each code's open_d rise; every code must have printed both.
    """
    delays, rises = {}, {}
    for path in sorted(Path(folder).rglob("strobe_dly_sweep.log")):
        for name, value in spice.parse_figures(path.read_text()).items():
            match = re.fullmatch(r"(delay_ps|open_d_rise_ps)_c(\d+)", name)
            if match:
                (delays if match.group(1) == "delay_ps" else rises)[int(match.group(2))] = value
    missing = [code for code in range(DELAY_CODES) if code not in delays or code not in rises]
    if missing:
        raise ValueError(f"{folder}: the sweep's logs give no delay for {len(missing)} codes")
    return [delays[code] for code in range(DELAY_CODES)], [rises[code] for code in range(DELAY_CODES)]


def check_block_figures(figures):
    """Refuse block figures that no circuit gives, so a broken measure cannot pass as a figure."""
    faults = []
    if figures["dqs_rx_hysteresis_v"] < 0:
        faults.append(f"dqs_rx hysteresis {figures['dqs_rx_hysteresis_v'] * 1e3:.2f} mV is negative")
    if figures["dqs_rx_pre_threshold_v"] >= 0:
        faults.append(f"pre's threshold {figures['dqs_rx_pre_threshold_v'] * 1e3:.0f} mV is not "
                      "below zero")
    if figures["dqs_gate_min_open_low_tck"] <= 0:
        faults.append("the shortest opening low of pre is not positive")
    elif figures["dqs_gate_pre_to_open_ns"] * 1e3 <= figures["dqs_gate_min_open_low_tck"] * TCK_PS:
        faults.append(f"the gate opens {figures['dqs_gate_pre_to_open_ns'] * 1e3:.0f} ps after pre "
                      "rises, no later than its shortest opening low of "
                      f"{figures['dqs_gate_min_open_low_tck'] * TCK_PS:.0f} ps")
    if figures["slicer_aperture_ps"] <= 0:
        faults.append(f"slicer aperture {figures['slicer_aperture_ps']:.1f} ps is not positive")
    if not 0 < figures["deser_wclk_width_ps"] < 4 * TCK_PS:
        faults.append(f"wclk width {figures['deser_wclk_width_ps']:.0f} ps is outside one word "
                      "clock's 4 ns")
    if not 0 < figures["deser_setup_ps"] < figures["deser_wclk_delay_ps"]:
        faults.append(f"deser setup {figures['deser_setup_ps']:.0f} ps is not between 0 and the "
                      f"wclk delay of {figures['deser_wclk_delay_ps']:.0f} ps")
    if faults:
        raise ValueError("block figures the model cannot take: " + "; ".join(faults))


def fit_parameters(corner, figures, fits, routes, table, chain=None, ctle_code=None):
    """Every parameter of the model at one corner.

    The strobe's insertion and the DQ path's trim are set so that the model's lag at code 0 on
    the 6 dB route equals the measured one: from the strobe chain bench where its figures are
    given, otherwise from the blocks bench's lag run.
    """
    need(figures, BLOCK_FIGURES)
    check_block_figures(figures)
    vddq = spice.CORNERS[corner]["vddq"]
    vref = 0.75 * vddq
    if ctle_code is None and chain is not None:
        ctle_code = int(chain["ctle_code"])
    elif ctle_code is None:
        ctle_code = lag_ctle_code(figures)
    limit, limit_error = (fit_input_limit(routes, fits, chain, vref) if chain is not None
                          and "out" in chain else (0.0, float("nan")))
    timing = model_timing(routes, fits, ctle_code, vref=vref, vddq=vddq, limit_v=limit)
    eyes = chain_eye(routes, fits, chain, vref, limit) if chain is not None and "out" in chain \
        else ((float("nan"), float("nan")), (float("nan"), float("nan")))
    dqs_rx = figures["dqs_rx_delay_ps"]
    gate = figures["dqs_gate_delay_ps"]

    if chain is not None:
        need(chain, ["dq_path_delay_ps", "strobe_lag_ps", "ckb_skew_ps", "dqs_pad_ps"])
        timed, source = chain, "strobe chain bench"
    else:
        need(figures, ["dq_path_delay_ps", "strobe_lag_ps"])
        timed, source = figures, "blocks bench lag run"
    ck_time = timed["dq_path_delay_ps"] + timed["strobe_lag_ps"]
    insertion = ck_time - timing["dqs_cross"] * 1e12
    trim = timed["dq_path_delay_ps"] - timing["dq_delay"] * 1e12
    measured_lag = timed["strobe_lag_ps"]
    early = EARLY_SAMPLES * SAMPLE * 1e12
    wire = insertion - dqs_rx - gate - table[0] - early

    # Keep every stage's delay positive, taking a shortfall out of the receiver and gate alike
    ckb_skew = chain["ckb_skew_ps"] if chain is not None else 0.0
    spare = wire + table[0] - max(abs(ckb_skew) / 2, figures["open_d_lead_code0_ps"]) - 10.0
    if spare < 0:
        share = (dqs_rx + gate + spare) / (dqs_rx + gate)
        if share <= 0.2:
            raise ValueError(f"the strobe insertion of {insertion:.0f} ps is shorter than its blocks")
        wire -= spare
        dqs_rx, gate = dqs_rx * share, gate * share
    if min(dqs_rx, figures["dqs_rx_pre_delay_ns"] * 1e3) <= 2 * SAMPLE * 1e12:
        raise ValueError(f"dqs_rx delay {dqs_rx:.0f} ps is within the model's lookahead")
    delays = [fit["delay_ps"] + trim for fit in fits]
    if min(delays) < -EARLY_SAMPLES * SAMPLE * 1e12:
        raise ValueError(f"a CTLE delay of {min(delays):.0f} ps is earlier than the lookahead allows")
    log(f"timing from the {source}: insertion {insertion:.0f} ps, DQ trim {trim:.1f} ps, "
        f"measured lag {measured_lag:.0f} ps")

    return {
        "corner": corner,
        "vddq": vddq,
        "vref": vref,
        "routes": routes,
        "fits": fits,
        "table": table,
        "term_ohm": figures["term_ohm"],
        "term_code": int(figures["term_code"]),
        "term_ohm_by_code": [min(figures[f"term_ohm_code{code}"], 1e9) for code in range(16)],
        "driver_ohm": figures["pod_ron_ohm"],
        "dq_trim_ps": trim,
        "ctle_input_limit_v": limit,
        "ctle_chain_rms_mv": limit_error * 1e3,
        "chain_eye_mv": eyes[0][0] * 1e3,
        "model_chain_eye_mv": eyes[1][0] * 1e3,
        "strobe_insertion_ps": insertion,
        "dqs_rx_delay_ps": dqs_rx,
        "dqs_rx_hysteresis_v": figures["dqs_rx_hysteresis_v"],
        "pre_threshold_v": figures["dqs_rx_pre_threshold_v"],
        "pre_delay_ps": figures["dqs_rx_pre_delay_ns"] * 1e3,
        "gate_timer_ps": figures["dqs_gate_min_open_low_tck"] * TCK_PS,
        "gate_open_ps": (figures["dqs_gate_pre_to_open_ns"] * 1e3
                         - figures["dqs_gate_min_open_low_tck"] * TCK_PS),
        "gate_delay_ps": gate,
        "strobe_wire_ps": wire,
        "ckb_skew_ps": ckb_skew,
        "open_d_lead_ps": figures["open_d_lead_code0_ps"],
        "open_d_extra_fall_ps": figures["open_d_extra_fall_ps"],
        "slicer_offset_v": figures["slicer_offset_v"],
        "slicer_aperture_ps": figures["slicer_aperture_ps"],
        "slicer_clk_to_q_ps": slicer_delay(figures),
        "deser_setup_ps": figures["deser_setup_ps"],
        "deser_wclk_delay_ps": figures["deser_wclk_delay_ps"],
        "wclk_width_ps": figures["deser_wclk_width_ps"],
        "read_latency_ps": READ_LATENCY_PS,
        "measured_lag_ps": measured_lag,
        "timing_source": source,
        "measured_dqs_pad_ps": chain["dqs_pad_ps"] if chain is not None else float("nan"),
        "model_dq_delay_ps": timing["dq_delay"] * 1e12,
        "model_pad_to_out_ps": timing["pad_to_out"] * 1e12,
        "model_dqs_cross_ps": timing["dqs_cross"] * 1e12,
    }


def sv_reals(values, per_line=8):
    items = [f"{value:.6e}" for value in values]
    lines = [", ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "'{\n    " + ",\n    ".join(lines) + "\n  }"


def svh_text(params, command):
    """The parameter file of one corner."""
    routes = params["routes"]
    offsets, flat = [], []
    for route in ROUTES:
        row = []
        for kind in range(2):
            row.append(len(flat))
            flat.extend(routes[route]["pulse"][kind])
        offsets.append(row)
    fits = params["fits"]
    lines = [
        f"// Generated by {command}; do not edit",
        "",
        f'localparam string CORNER = "{params["corner"]}";',
        f"localparam int EARLY_SAMPLES = {EARLY_SAMPLES};",
        "",
        "// Far end, routes and termination",
        f"localparam real VDDQ = {params['vddq']:.6g};",
        f"localparam real VREF = {params['vref']:.6g};",
        "// The read latency is the testbench memory's protocol setting, not a circuit figure",
        f"localparam real READ_LATENCY_PS = {params['read_latency_ps']:.6g};",
        f"localparam real TERM_OHM = {params['term_ohm']:.6g};",
        f"localparam int TERM_CODE = {params['term_code']};",
        f"localparam real DRIVER_OHM = {params['driver_ohm']:.6g};",
        f"localparam real TERM_OHM_BY_CODE [16] = {sv_reals(params['term_ohm_by_code'])};",
        "localparam int ROUTE_UI [3] = '{" + ", ".join(str(routes[r]["ui"]) for r in ROUTES) + "};",
        "localparam int ROUTE_OFFSET [3][2] = '{"
        + ", ".join("'{" + ", ".join(str(o) for o in row) + "}" for row in offsets) + "};",
        "localparam real ROUTE_IDLE_V [3][3] = '{"
        + ", ".join("'{" + ", ".join(f"{v:.6f}" for v in routes[r]["idle"]) + "}" for r in ROUTES)
        + "};",
        f"localparam real ROUTE_PULSE [{len(flat)}] = {sv_reals(flat)};",
        "",
        "// CTLE per code",
    ]
    for name, key, scale in (("CTLE_DC_GAIN", "dc_gain", 1.0), ("CTLE_Z1_HZ", "z1_hz", 1.0),
                             ("CTLE_ZLF_HZ", "zlf_hz", 1.0), ("CTLE_P1_HZ", "p1_hz", 1.0),
                             ("CTLE_P2_HZ", "p2_hz", 1.0), ("CTLE_PLF_HZ", "plf_hz", 1.0),
                             ("CTLE_DELAY_PS", "delay_ps", 1.0)):
        lines.append(f"localparam real {name} [16] = {sv_reals([fit[key] * scale for fit in fits])};")
    lines += [
        f"localparam real DQ_TRIM_PS = {params['dq_trim_ps']:.6g};",
        f"localparam real CTLE_INPUT_LIMIT_V = {params['ctle_input_limit_v']:.6g};",
        "",
        "// Strobe path",
        f"localparam real DQS_RX_DELAY_PS = {params['dqs_rx_delay_ps']:.6g};",
        f"localparam real DQS_RX_HYSTERESIS_V = {params['dqs_rx_hysteresis_v']:.6g};",
        f"localparam real PRE_THRESHOLD_V = {params['pre_threshold_v']:.6g};",
        f"localparam real PRE_DELAY_PS = {params['pre_delay_ps']:.6g};",
        f"localparam real GATE_TIMER_PS = {params['gate_timer_ps']:.6g};",
        f"localparam real GATE_OPEN_PS = {params['gate_open_ps']:.6g};",
        "`define DOLMEN_GATE_OPEN_PS",
        f"localparam real GATE_DELAY_PS = {params['gate_delay_ps']:.6g};",
        f"localparam real STROBE_WIRE_PS = {params['strobe_wire_ps']:.6g};",
        f"localparam real STROBE_TABLE_PS [128] = {sv_reals(params['table'])};",
        f"localparam real CKB_SKEW_PS = {params['ckb_skew_ps']:.6g};",
        f"localparam real OPEN_D_LEAD_PS = {params['open_d_lead_ps']:.6g};",
        f"localparam real OPEN_D_EXTRA_FALL_PS = {params['open_d_extra_fall_ps']:.6g};",
        "",
        "// Slicers and deserialiser",
        f"localparam real SLICER_OFFSET_V = {params['slicer_offset_v']:.6g};",
        f"localparam real SLICER_APERTURE_PS = {params['slicer_aperture_ps']:.6g};",
        f"localparam real SLICER_CLK_TO_Q_PS = {params['slicer_clk_to_q_ps']:.6g};",
        f"localparam real DESER_SETUP_PS = {params['deser_setup_ps']:.6g};",
        f"localparam real DESER_WCLK_DELAY_PS = {params['deser_wclk_delay_ps']:.6g};",
        f"localparam real WCLK_WIDTH_PS = {params['wclk_width_ps']:.6g};",
        "",
        "// Timing source and the model's own delays, for the record",
    ] + [
        f"// strobe insertion {params['strobe_insertion_ps']:.1f} ps from the {params['timing_source']}, "
        f"measured lag {params['measured_lag_ps']:.1f} ps",
        f"// model DQ delay {params['model_dq_delay_ps']:.1f} ps, DQ pad to CTLE "
        f"{params['model_pad_to_out_ps']:.1f} ps, DQS pad crossing {params['model_dqs_cross_ps']:.1f} ps "
        f"(measured {params['measured_dqs_pad_ps']:.1f} ps), CTLE output "
        f"{params['ctle_chain_rms_mv']:.1f} mV RMS from the chain run",
        f"// one burst's eye at the chain run's CTLE code: {params['chain_eye_mv']:.1f} mV on "
        f"transistors, {params['model_chain_eye_mv']:.1f} mV in the model",
        "",
    ]
    return "\n".join(lines)


def write_params(params, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(svh_text(params, command))
    log(f"wrote {path}")
    return path


# Whole fit from a blocks run

def blocks_figures(root):
    """Figures printed by the benches of a blocks run, from the text files at its top."""
    root = Path(root)
    figures = {}
    for path in sorted(root.glob("*.txt")):
        if not path.name.startswith("strobe_chain"):
            figures.update(spice.parse_figures(path.read_text()))
    if not figures:
        raise ValueError(f"{root}: no printed figures")
    return figures


def fit(corner, blocks_root, pulse_root, figures=None, table=None, chain=None, ctle_code=None,
        ctle_root=None):
    """Fit the model at one corner from a blocks run folder and a route pulse folder.

    The CTLE's response files are taken from ctle_root (the blocks run's ctle folder by
    default), the strobe delay table from table (a list, a file or a folder; the blocks run's
    strobe_dly folder by default) and the timing from chain (a strobe chain run folder, or None
    for the blocks bench's lag run figures).
    """
    blocks_root, pulse_root = Path(blocks_root), Path(pulse_root)
    figures = dict(figures or blocks_figures(blocks_root))

    # Stop on a missing or impossible figure before the long fits
    need(figures, BLOCK_FIGURES)
    check_block_figures(figures)
    fits = fit_ctle(Path(ctle_root or blocks_root / "ctle") / f"ctle_ac_{corner}")
    routes = route_pulses(pulse_root / "pulse" / "route_pulse.dat", pulse_root / "step" / "route_pulse.dat")
    table = strobe_table(blocks_root / "strobe_dly" if table is None else table)
    if isinstance(chain, (str, Path)):
        chain = chain_timing(chain, corner)
    return fit_parameters(corner, figures, fits, routes, table, chain, ctle_code)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model's parameters at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--blocks", required=True, help="blocks run folder, its *.txt hold figures")
    parser.add_argument("--pulse", required=True, help="route pulse folder (run with --run-pulse)")
    parser.add_argument("--figures", action="append", default=[], help="more files of figures")
    parser.add_argument("--ctle", help="folder holding ctle_ac_CORNER (default BLOCKS/ctle)")
    parser.add_argument("--table", help="strobe delay table file or folder (default BLOCKS/strobe_dly)")
    parser.add_argument("--chain", help="run folder of the strobe chain bench (chain.dat)")
    parser.add_argument("--run-pulse", action="store_true", help="run the route pulse deck first")
    parser.add_argument("--out", help="parameter file (default model/params/CORNER.svh)")
    args = parser.parse_args(argv)
    started = time.time()
    figures = blocks_figures(args.blocks)
    for path in args.figures:
        figures.update(read_figures(path))
    if args.run_pulse:
        need(figures, ["esd_cap_ff", "term_code"])
        cpad = 200e-15 - figures["esd_cap_ff"] * 1e-15
        run_route_pulses(args.corner, args.pulse, figures["term_code"], cpad)
    params = fit(args.corner, args.blocks, args.pulse, figures, args.table, args.chain,
                 ctle_root=args.ctle)
    out = args.out or ROOT / "model" / "params" / f"{args.corner}.svh"
    command = "python -m dolmen.model_fit " + " ".join(
        re.sub(r"^/.*?/main/", "", a) for a in (argv if argv is not None else sys.argv[1:]))
    write_params(params, out, command)
    log(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()

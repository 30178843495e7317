"""Slicer bench driver."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import CORNERS, run_deck  # noqa: E402

DECK = ROOT / "bench" / "slicer_tran.sp"
APERTURE_DECK = ROOT / "bench" / "slicer_aperture.sp"
COMMON_MODES = [1.2, 1.5]
FIGURES = ["slicer_clk_to_q_ps", "slicer_clk_to_q_300mv_ps", "slicer_resolve_5mv",
           "slicer_kickback_mv", "slicer_kickback_cm_mv", "slicer_clk_cap_ff", "slicer_idd_ua"]

# Worst of the common modes for each figure
WORST = {"slicer_clk_to_q_ps": max, "slicer_clk_to_q_300mv_ps": max, "slicer_resolve_5mv": min,
         "slicer_kickback_mv": max, "slicer_kickback_cm_mv": max, "slicer_clk_cap_ff": max,
         "slicer_idd_ua": max}


# Offset ramp: +-8 mV in 0.5 mV steps, one value a cycle, up and then down, wide enough to
# pass through the latch's memory at ss
RAMP_MV = 8.0
RAMP_CYCLES = 33
# Step sweep: steps of -a to +3a and -3a to +a arriving 3 ps apart around the clock edge
# At ss the pair integrates for over 100 ps, so the late steps reach to just before the next
# cycle's value is set.
STEP_MV = 20.0
STEP_TIMES_PS = np.arange(-60.0, 240.0 + 1.0, 3.0)
FIRST_CYCLE = 2
# Each value is set a quarter period after the rising clock, after slicer r has decided and
# well before slicer f samples
SETTLE_NS = 0.25
INPUT_EDGE_PS = 4.0
# Decisions are read this long after their clock edge, once the latch holds them
READ_PS = 400.0


class MeasureError(RuntimeError):
    pass


def log(message):
    print(f"[slicer] {message}", file=sys.stderr, flush=True)


def aperture_pattern():
    """Differential input of every cycle: ("hold", value) or ("step", before, after, arrival)."""
    cycles = []
    ramp = np.linspace(-RAMP_MV, RAMP_MV, RAMP_CYCLES) * 1e-3
    cycles += [("hold", value) for value in np.concatenate([ramp, ramp[::-1]])]
    a = STEP_MV * 1e-3
    for before, after in ((-a, 3 * a), (-3 * a, a)):
        cycles += [("step", before, after, arrival * 1e-12) for arrival in STEP_TIMES_PS]
    return cycles


def stimulus(vcm):
    """PWL sources sp and sn of the pattern, cycle k clocked near FIRST_CYCLE + k ns."""
    points = [(0.0, 0.0)]
    edge = INPUT_EDGE_PS * 1e-12
    for k, cycle in enumerate(aperture_pattern()):
        clock = (FIRST_CYCLE + k) * 1e-9
        start = clock - 1e-9 + SETTLE_NS * 1e-9
        if cycle[0] == "hold":
            points += [(start, points[-1][1]), (start + edge, cycle[1])]
        else:
            _, before, after, arrival = cycle
            points += [(start, points[-1][1]), (start + edge, before),
                       (clock + arrival - edge / 2, before), (clock + arrival + edge / 2, after)]
    stop = (FIRST_CYCLE + len(aperture_pattern()) + 1) * 1e-9
    points.append((stop, points[-1][1]))
    lines = []
    for name, sign in (("sp", 1), ("sn", -1)):
        values = " ".join(f"{t:.6e} {vcm + sign * v / 2:.6f}" for t, v in points)
        lines.append(f"v{name} {name} 0 pwl({values})")
    return "\n".join(lines) + "\n", stop


def rising(time_axis, wave, level):
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def decision_band(values, decisions, name):
    """Centre and width of the band between the first decision's run and the other's.

    Values must be in order. Below the band every decision is the first one, above it every
    decision is the other one, and inside it a latch with memory may decide either way. The
    band has no width when the decision changes exactly once.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if decisions[0] == decisions[-1]:
        raise MeasureError(f"{name}: the decision is the same at both ends: "
                           + "".join(str(int(d)) for d in decisions))
    low = int(np.flatnonzero(decisions != decisions[0])[0])
    high = int(np.flatnonzero(decisions != decisions[-1])[-1])
    lower = (values[low - 1] + values[low]) / 2
    upper = (values[high] + values[high + 1]) / 2
    return (lower + upper) / 2, bool(decisions[0]), upper - lower


def analyse_aperture(path, vdd):
    """Systematic offset of both slicers and the aperture of slicer r from one run."""
    data = np.loadtxt(path)
    time_axis = data[:, 0]
    vd, clk, q, clkb, qf = (data[:, 2 * k + 1] for k in range(5))
    half = vdd / 2
    pattern = aperture_pattern()
    clocks = rising(time_axis, clk, half)
    clocks_b = rising(time_axis, clkb, half)
    figures = {}

    # Match each cycle to its clock edge, nearest its nominal nanosecond
    def edge_of(edges, nominal, name):
        near = edges[np.abs(edges - nominal) < 0.25e-9]
        if near.size != 1:
            raise MeasureError(f"{near.size} {name} edges near {nominal * 1e9:.2f} ns")
        return near[0]

    def decided(edge, output):
        return np.interp(edge + READ_PS * 1e-12, time_axis, output) > half

    # Offset of each slicer on the ramp up and down, from the input at its own clock edge
    ramp = [k for k, cycle in enumerate(pattern) if cycle[0] == "hold"]
    offsets = {}
    for name, edges, output, shift in (("r", clocks, q, 0.0), ("f", clocks_b, qf, 0.5e-9)):
        found, bands = [], []
        for part in (ramp[:RAMP_CYCLES], ramp[RAMP_CYCLES:]):
            instants = [edge_of(edges, (FIRST_CYCLE + k) * 1e-9 + shift, name) for k in part]
            inputs = np.interp(instants, time_axis, vd)
            decisions = [decided(t, output) for t in instants]
            if part[0] != 0:
                inputs, decisions = inputs[::-1], decisions[::-1]
            point, first, width = decision_band(inputs, decisions, f"slicer {name} ramp")
            if first:
                raise MeasureError(f"slicer {name} decides high at {inputs[0] * 1e3:.2f} mV")
            found.append(point)
            bands.append(width)
        # Rounded to 1 uV, far below the ramp's step, to drop the arithmetic's residue
        offsets[name] = round(float(np.mean(found)), 6)
        figures[f"slicer_offset_{name}_mv"] = offsets[name] * 1e3
        figures[f"slicer_memory_{name}_mv"] = abs(found[0] - found[1]) * 1e3
        figures[f"slicer_band_{name}_mv"] = max(bands) * 1e3
    figures["slicer_offset_v"] = round(float(np.mean(list(offsets.values()))), 6)

    # Arrival of each step against slicer r's clock, and the last arrival that still counts
    steps = [k for k, cycle in enumerate(pattern) if cycle[0] == "step"]
    points = []
    for part in (steps[:len(STEP_TIMES_PS)], steps[len(STEP_TIMES_PS):]):
        arrivals, decisions = [], []
        for k in part:
            _, before, after, _ = pattern[k]
            edge = edge_of(clocks, (FIRST_CYCLE + k) * 1e-9, "r")
            window = (time_axis > edge - 0.3e-9) & (time_axis < edge + 0.27e-9)
            crossing = rising(time_axis[window], vd[window], (before + after) / 2)
            if crossing.size != 1:
                raise MeasureError(f"the step of cycle {k} crosses its midpoint {crossing.size} times")
            arrivals.append(crossing[0] - edge)
            decisions.append(decided(edge, q))
        order = np.argsort(arrivals)
        point, first, _ = decision_band(np.array(arrivals)[order], np.array(decisions)[order],
                                        "step sweep")
        if not first:
            raise MeasureError("an early step does not change the decision")
        points.append(point)
    late_quarter, early_quarter = points
    figures["slicer_sample_point_ps"] = (late_quarter + early_quarter) / 2 * 1e12
    # A uniform window puts its 25 % and 75 % points half its width apart
    figures["slicer_aperture_ps"] = 2 * (late_quarter - early_quarter) * 1e12
    if figures["slicer_aperture_ps"] <= 0:
        raise MeasureError(f"the step sweep gives an aperture of {figures['slicer_aperture_ps']:.1f} ps")
    return figures


def measure_aperture(corner, run_root, vcm):
    """Offset and aperture at one common mode, in a run of its own.

    The model takes them at the CTLE's own output common mode at the corner, where the lane's
    slicers work. At ss and 1.5 V the latch's memory makes it alternate on inputs of 8 mV (L5),
    so no offset can be found there.
    """
    text, stop = stimulus(vcm)
    folder = Path(run_root) / f"slicer_aperture_{corner}_cm{int(vcm * 1000)}"
    run_deck(APERTURE_DECK, folder, corner, {"vcm": vcm, "tstop": f"{stop:.4g}"}, timeout=1800,
             expect=["slicer_aperture_run"], files={"stimulus.spice": text})
    figures = analyse_aperture(folder / "slicer_aperture.txt", CORNERS[corner]["vdd"])
    log(f"{corner}: {vcm} V: offset {figures['slicer_offset_v'] * 1e3:+.2f} mV (r "
        f"{figures['slicer_offset_r_mv']:+.2f}, f {figures['slicer_offset_f_mv']:+.2f}), aperture "
        f"{figures['slicer_aperture_ps']:.1f} ps, sampling {figures['slicer_sample_point_ps']:+.1f} ps "
        "from the clock")
    return figures


def measure(corner, run_root):
    """Clock to output, resolution, kickback, clock load and supply at both ends of the common mode.

    A cycle with no right output edge has no clock to output. It is counted in
    slicer_missing_edges, which a row holds at zero, and the clock-to-output figure of its kind
    (5 mV or 300 mV) is left out at that common mode and in the worst of both.
    """
    figures, runs = {}, []
    others = [name for name in FIGURES if not name.startswith("slicer_clk_to_q")]
    for vcm in COMMON_MODES:
        started = time.time()
        log(f"{corner}: input common mode {vcm} V")
        folder = Path(run_root) / f"slicer_tran_{corner}_cm{int(vcm * 1000)}"
        printed = run_deck(DECK, folder, corner, {"vcm": vcm}, timeout=1200,
                           expect=others + ["slicer_missing_edges", "slicer_missing_edges_5mv",
                                            "slicer_missing_edges_300mv"])
        log(f"{corner}: {vcm} V: " + ", ".join(f"{name} {printed[name]:.4g}" for name in others)
            + f", {time.time() - started:.0f} s")
        tag = f"cm{int(vcm * 1000)}"
        for kind, name in (("5mv", "slicer_clk_to_q_ps"), ("300mv", "slicer_clk_to_q_300mv_ps")):
            if printed[f"slicer_missing_edges_{kind}"] > 0:
                cycles = [line for line in (folder / "slicer_tran.log").read_text().splitlines()
                          if "no output edge" in line]
                log(f"{corner}: {vcm} V: {kind} cycles without a right output edge: "
                    + "; ".join(cycles))
            elif name not in printed:
                raise RuntimeError(f"slicer at {corner}, {vcm} V: no figure {name}")
            else:
                figures[name.replace("_ps", f"_{tag}_ps")] = printed[name]
        runs.append(printed)

    # Worst of the common modes, only where every cycle gave its edge
    for name in FIGURES:
        values = [run[name] for run in runs if name in run]
        if len(values) == len(runs):
            figures[name] = WORST[name](values)
    for kind in ("", "_5mv", "_300mv"):
        figures[f"slicer_missing_edges{kind}"] = sum(run[f"slicer_missing_edges{kind}"]
                                                     for run in runs)
    if figures["slicer_missing_edges"]:
        log(f"{corner}: {figures['slicer_missing_edges']:.0f} cycles without a right output edge")
    return figures

"""DQS gate bench driver."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.dqs_rx import TERM_CODE, MeasureError, crossings, read_waves  # noqa: E402
from dolmen.spice import CORNERS, LAST_RUN, run_deck  # noqa: E402

BENCH = ROOT / "bench"
TCK = 1e-9
TSTART = 4e-9
TBURST = 22 * TCK
# Bursts run on in the seamless group, with arm held high over every end but the last
SEAMLESS = 3
# Edges the strobe must carry in each window: bursts A and B, then the seamless group
EXPECTED = {"dqs_gate_edges_passed": 18, "dqs_gate_edges_passed_gap": 18,
            "dqs_gate_seamless_edges": 2 * (8 * SEAMLESS + 1)}
# The group's last burst starts its data this long into the third window
LAST_BURST = (2.5 + 8 * (SEAMLESS - 1)) * TCK
WAVES = ["dqs", "dqs_b", "pre", "arm", "clr", "strobe", "strobe_end", "strobe_b", "open",
         "open_end", "ck"]
# The gate must be open this long before the first toggling rise of dqs reaches it
OPEN_AHEAD = 0.1e-9
# arm rises again in A's postamble
ARM_BACK = TSTART + 11 * TCK
# No shorter low of pre may open the gate
MIN_OPEN_LOW = 0.7 * TCK
# Lone lows of pre: 0.4 to 1.8 ns in 0.1 ns steps, then four of 20 ps just below the shortest
# opening, which sets the resolution. Each rung is a low, a clr and 3.5 ns of quiet, after which
# the gate is ready again at least 0.8 ns before the next low at every corner.
COARSE_LOWS = [round(0.4 + 0.1 * k, 2) * 1e-9 for k in range(15)]
FINE_STEP = 0.02e-9
FINE_RUNGS = 4
LADDER_EDGE = 30e-12
RUNG_START = 3e-9
RUNG_LEAD = 0.1e-9
RUNG_CLR_AFTER = 0.4e-9
RUNG_CLR = 0.4e-9
RUNG_QUIET = 3.5e-9
SWEEP_WAVES = ["pre", "open"]
LEAD_WAVES = ["vd", "dqs", "pre", "strobe_end", "open_end"]
# R5 decks: a good burst, arm high across its postamble, then a burst with no preamble
R5_ROUTES = ["6db", "25db"]
R5_WAVES = ["vd", "dqs", "pre", "arm", "clr", "strobe_end", "open"]
R5_FIRST_END = 21e-9
R5_CLR = 43e-9


def log(message):
    print(f"[dqs_gate] {message}", file=sys.stderr, flush=True)


def count(time, wave, level, start, stop):
    """Crossings of level in both directions between start and stop."""
    return sum(int(np.sum((edges > start) & (edges < stop)))
               for edges in (crossings(time, wave, level, 1), crossings(time, wave, level, -1)))


def pulses_under(time, wave, level, width):
    """Highs and lows narrower than width."""
    edges = np.sort(np.concatenate([crossings(time, wave, level, 1),
                                    crossings(time, wave, level, -1)]))
    return int(np.sum(np.diff(edges) < width))


def first_after(times, start, stop, name):
    found = times[(times > start) & (times < stop)]
    if found.size == 0:
        raise MeasureError(f"no {name} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[0])


def analyse(path, vdd):
    waves = read_waves(path, WAVES)
    time, half = waves["time"], vdd / 2
    figures = {}

    # Count the strobe edges that reach the delay line in each window
    windows = [TSTART + k * TBURST for k in range(3)] + [time[-1]]
    for k, name in enumerate(EXPECTED):
        figures[name] = count(time, waves["strobe_end"], half, windows[k], windows[k + 1])
    figures["dqs_gate_strobe_edges"] = count(time, waves["strobe_end"], half, 0, time[-1])
    figures["dqs_gate_strobe_b_edges"] = count(time, waves["strobe_b"], half, 0, time[-1])
    figures["dqs_gate_ck_edges"] = count(time, waves["ck"], half, 0, time[-1])
    figures["dqs_gate_glitches"] = pulses_under(time, waves["strobe_end"], half, 0.3 * TCK)

    # Time each opening from the rise of pre in its static preamble
    opens = crossings(time, waves["open_end"], half, 1)
    closes = crossings(time, waves["open_end"], half, -1)
    figures["dqs_gate_opens"] = len(opens)
    figures["dqs_gate_closes"] = len(closes)
    pre_rises = crossings(time, waves["pre"], half, 1)
    spans = []
    for start, opened in zip(windows[:3], opens):
        rise = pre_rises[(pre_rises > start) & (pre_rises < start + TCK)]
        if rise.size != 1:
            raise MeasureError(f"no rise of pre in the static preamble at {start * 1e9:.0f} ns")
        spans.append(opened - rise[0])
    if spans:
        figures["dqs_gate_pre_to_open_ns"] = 1e9 * float(np.mean(spans))
        figures["dqs_gate_pre_to_open_min_tck"] = min(spans) / TCK
        figures["dqs_gate_pre_to_open_max_tck"] = max(spans) / TCK

    # Time dqs to the strobe at the delay line on settled edges of burst A
    delays = {}
    for direction in (1, -1):
        inputs = crossings(time, waves["dqs"], half, direction)
        outputs = crossings(time, waves["strobe_end"], half, direction)
        settled = inputs[(inputs > TSTART + 7 * TCK) & (inputs < TSTART + 10.2 * TCK)]
        lags = [outputs[outputs > t][0] - t for t in settled if np.any(outputs > t)]
        if len(lags) != len(settled) or not lags:
            raise MeasureError("the strobe misses a settled edge of burst A")
        delays[direction] = float(np.mean(lags))
    figures["dqs_gate_delay_ps"] = 1e12 * max(delays.values())
    figures["dqs_gate_dcd_ps"] = 1e12 * abs(delays[1] - delays[-1])

    # Count the falls of dqs from the group's last burst to the gate's closing
    group = windows[2]
    shut = closes[closes > group]
    falls = crossings(time, waves["dqs"], half, -1)
    if shut.size == 0:
        raise MeasureError("the gate never closes after the seamless group")
    last = group + LAST_BURST
    figures["dqs_gate_seamless_close_fall"] = int(np.sum((falls > last) & (falls < shut[0])))
    figures["dqs_gate_seamless_early_close"] = int(shut[0] < last)

    # Fail on a missed edge, a stray opening or a glitch
    faults = [f"{name} = {figures[name]:.0f}, not {want}" for name, want in EXPECTED.items()
              if figures[name] != want]
    if figures["dqs_gate_opens"] != 3 or figures["dqs_gate_closes"] != 3:
        faults.append(f"{figures['dqs_gate_opens']} openings and {figures['dqs_gate_closes']} "
                      "closes, not 3")
    if figures["dqs_gate_glitches"]:
        faults.append(f"{figures['dqs_gate_glitches']} strobe pulses under 0.3 tCK")
    if figures["dqs_gate_seamless_early_close"]:
        faults.append("the gate closed before the seamless group's last burst")
    elif figures["dqs_gate_seamless_close_fall"] != 9:
        faults.append(f"the gate closed on fall {figures['dqs_gate_seamless_close_fall']} of the "
                      "seamless group's last burst, not on its ninth")

    # Check that arm came back while pre was still high for A's postamble
    arm_back = first_after(crossings(time, waves["arm"], half, 1), ARM_BACK - TCK / 2,
                           ARM_BACK + TCK / 2, "rise of arm in A's postamble")
    if np.interp(arm_back, time, waves["pre"]) < half:
        faults.append("arm rose after the postamble, not in it")
    return figures, faults


def analyse_lead(path, vdd):
    """Delay from pre to open against the lead of pre over the first toggling rise of dqs.

    pre rises in the static preamble, and the first rise of dqs after it is edge -2.
    """
    waves = read_waves(path, LEAD_WAVES)
    time, half = waves["time"], vdd / 2
    rise = first_after(crossings(time, waves["pre"], half, 1), 0, time[-1],
                       "rise of pre in the static preamble")
    edge = first_after(crossings(time, waves["dqs"], half, 1), rise, time[-1],
                       "first toggling rise of dqs")
    opened = first_after(crossings(time, waves["open_end"], half, 1), rise, time[-1], "opening")
    delay, lead = opened - rise, edge - rise
    return {"dqs_gate_open_delay_ns": 1e9 * delay, "dqs_gate_pre_lead_ns": 1e9 * lead,
            "dqs_gate_open_margin_ns": 1e9 * (lead - delay - OPEN_AHEAD)}


def ladder_sources(lows, vdd):
    """PWL sources for lone lows of pre, each with a clr and a quiet after it.

    Returns the source lines and the instant at which pre starts each low.
    """
    points = {"pre_in": [(0, vdd)], "dqs_in": [(0, 0)], "dqs_b_in": [(0, vdd)],
              "arm_in": [(0, vdd), (1e-9, vdd), (1e-9 + LADDER_EDGE, 0)],
              "clr_in": [(0, 0), (0.5e-9, 0), (0.5e-9 + LADDER_EDGE, vdd)]}
    starts, instant = [], RUNG_START
    for low in lows:
        rise = instant + RUNG_LEAD
        starts.append(rise)

        # Drive the strobe low around the low of pre
        end = rise + low + 0.05e-9
        points["dqs_in"] += [(instant, 0), (instant + LADDER_EDGE, vdd), (end, vdd),
                             (end + LADDER_EDGE, 0)]
        points["dqs_b_in"] += [(instant, vdd), (instant + LADDER_EDGE, 0), (end, 0),
                               (end + LADDER_EDGE, vdd)]
        points["pre_in"] += [(rise - LADDER_EDGE / 2, vdd), (rise + LADDER_EDGE / 2, 0),
                             (rise + low - LADDER_EDGE / 2, 0), (rise + low + LADDER_EDGE / 2, vdd)]

        # Close the gate and wait for the quiet that makes it ready again
        clear = rise + low + RUNG_CLR_AFTER
        points["clr_in"] += [(clear, vdd), (clear + LADDER_EDGE, 0), (clear + RUNG_CLR, 0),
                             (clear + RUNG_CLR + LADDER_EDGE, vdd)]
        instant = clear + RUNG_CLR + RUNG_QUIET
    lines = [f"v{name} {name} 0 pwl " + " ".join(f"{t:.6g} {v:.4g}" for t, v in pairs)
             for name, pairs in points.items()]
    lines.append(f".param tstop={instant:.6g}")
    return "\n".join(lines) + "\n", starts


def analyse_ladder(path, vdd, starts, lows):
    """Width of each low of pre as the gate saw it, and whether it opened the gate once."""
    waves = read_waves(path, SWEEP_WAVES)
    time, half = waves["time"], vdd / 2
    pre_up = crossings(time, waves["pre"], half, 1)
    pre_down = crossings(time, waves["pre"], half, -1)
    open_up = crossings(time, waves["open"], half, 1)
    open_down = crossings(time, waves["open"], half, -1)
    rungs = []
    for start, low in zip(starts, lows):
        rise = first_after(pre_up, start - 0.1e-9, start + 0.2e-9, "rise of pre")
        fall = first_after(pre_down, rise, rise + low + 0.2e-9, "fall of pre")
        stop = fall + RUNG_CLR_AFTER + RUNG_CLR + 1e-9
        opened = int(np.sum((open_up > rise) & (open_up < stop)))
        closed = int(np.sum((open_down > rise) & (open_down < stop)))
        if opened > 1 or opened != closed:
            raise MeasureError(f"a low of {low * 1e9:.2f} ns opened the gate {opened} times "
                               f"and clr closed it {closed} times")
        rungs.append((fall - rise, bool(opened)))
    return rungs


def run_ladder(corner, folder, lows):
    vdd = CORNERS[corner]["vdd"]
    sources, starts = ladder_sources(lows, vdd)
    log(f"{len(lows)} lone lows of pre from {lows[0] * 1e9:.2f} to {lows[-1] * 1e9:.2f} ns "
        f"at {corner}")
    run_deck(BENCH / "dqs_gate_sweep.sp", folder, corner, files={"ladder.spice": sources},
             expect=["dqs_gate_sweep_done"])
    return analyse_ladder(Path(folder) / "dqs_gate_sweep.txt", vdd, starts, lows), LAST_RUN.cpu


def shortest_opening(rungs):
    """Shortest low that opens the gate and longest that does not, failing on a ladder that is
    not monotonic or does not cross."""
    opens = [width for width, opened in rungs if opened]
    shut = [width for width, opened in rungs if not opened]
    if not opens or not shut:
        raise MeasureError("the ladder of lows of pre does not cross the gate's threshold")
    if max(shut) > min(opens):
        raise MeasureError(f"a low of {max(shut) * 1e9:.3f} ns leaves the gate shut while one "
                           f"of {min(opens) * 1e9:.3f} ns opens it")
    return min(opens), max(shut)


def measure_sweep(corner, run_root):
    """Shortest lone low of pre that opens the gate, to the fine step."""
    root = Path(run_root)
    coarse, cpu = run_ladder(corner, root / f"dqs_gate_sweep_{corner}", COARSE_LOWS)
    first = next((low for low, (_, opened) in zip(COARSE_LOWS, coarse) if opened), None)
    if first is None or first == COARSE_LOWS[0]:
        raise MeasureError("the coarse ladder of lows of pre does not cross the threshold")
    fine_lows = [first - k * FINE_STEP for k in range(FINE_RUNGS, 0, -1)]
    fine, more = run_ladder(corner, root / f"dqs_gate_sweep_fine_{corner}", fine_lows)
    shortest, longest = shortest_opening(coarse + fine)
    return {"dqs_gate_min_open_low_tck": shortest / TCK,
            "dqs_gate_longest_shut_low_tck": longest / TCK}, cpu + more


def measure_lead(corner, run_root, code):
    """Opening against edge -2 with dqs_rx driving the gate from the pads."""
    log(f"static preamble from the pads through dqs_rx at {corner}")
    folder = Path(run_root) / f"dqs_gate_lead_{corner}"
    run_deck(BENCH / "dqs_gate_lead.sp", folder, corner, {"term_code": code},
             expect=["dqs_gate_lead_done"])
    return analyse_lead(folder / "dqs_gate_lead.txt", CORNERS[corner]["vdd"]), LAST_RUN.cpu


def measure_fit(corner, run_root):
    """Edges, delay and latency of the transient deck and the shortest opening low, which the
    model's fit takes."""
    return measure(corner, run_root, with_lead=False)


def measure(corner, run_root, with_lead=True):
    """Edges per burst with no clr between bursts, openings, delay and current, the shortest
    opening low and, with with_lead, the opening's margin behind dqs_rx at one corner."""
    code = TERM_CODE[CORNERS[corner]["res"]]
    log(f"two bursts at the minimum gap and {SEAMLESS} seamless bursts at {corner}, "
        "no clr between them")
    folder = Path(run_root) / f"dqs_gate_tran_{corner}"
    result = run_deck(BENCH / "dqs_gate_tran.sp", folder, corner, {"nseam": SEAMLESS},
                      expect=["dqs_gate_idd_ua"])
    cpu = LAST_RUN.cpu
    figures = {"dqs_gate_idd_ua": result["dqs_gate_idd_ua"]}
    found, faults = analyse(folder / "dqs_gate_tran.txt", CORNERS[corner]["vdd"])
    figures.update(found)

    # Time the opening behind the receiver and sweep the lone low of pre
    if with_lead:
        lead, more = measure_lead(corner, run_root, code)
        figures.update(lead)
        cpu += more
    swept, more = measure_sweep(corner, run_root)
    figures.update(swept)
    cpu += more
    figures["dqs_gate_cpu_s"] = cpu

    # Fail on a late opening or a low of pre too short to be a preamble
    if with_lead and figures["dqs_gate_open_margin_ns"] <= 0:
        faults.append(f"the gate opens {-figures['dqs_gate_open_margin_ns']:.3f} ns too late "
                      "for edge -2")
    if figures["dqs_gate_min_open_low_tck"] < MIN_OPEN_LOW / TCK:
        faults.append(f"a low of {figures['dqs_gate_min_open_low_tck']:.2f} tCK opens the gate")
    for name, value in figures.items():
        log(f"{name} = {value:.4g}")
    if faults:
        raise MeasureError(f"dqs_gate at {corner}: " + "; ".join(faults))
    return figures


def analyse_r5(path, vdd, route):
    waves = read_waves(path, R5_WAVES)
    time, half = waves["time"], vdd / 2
    opens = crossings(time, waves["open"], half, 1)
    closes = crossings(time, waves["open"], half, -1)
    late = time > R5_FIRST_END
    figures = {
        f"r5_{route}_opens": len(opens),
        f"r5_{route}_reopen": int(np.sum(opens > R5_FIRST_END)),
        f"r5_{route}_edges_first": count(time, waves["strobe_end"], half, 0, R5_FIRST_END),
        f"r5_{route}_edges_late": count(time, waves["strobe_end"], half, R5_FIRST_END, time[-1]),
        f"r5_{route}_closed_by_clr": int(np.any((closes > R5_CLR) & (closes < R5_CLR + 2 * TCK))),
        f"r5_{route}_open_at_end": int(waves["open"][late][-1] > half),
    }
    return figures


def measure_r5(corner, run_root, term_code=None):
    """Long postamble and missing preamble through the 6 dB and 25 dB routes."""
    code = TERM_CODE[CORNERS[corner]["res"]] if term_code is None else term_code
    figures = {}
    for route in R5_ROUTES:
        log(f"postamble and missing preamble, {route} route at {corner}")
        folder = Path(run_root) / f"r5_gate_{route}_{corner}"
        run_deck(BENCH / f"r5_gate_{route}.sp", folder, corner, {"term_code": int(code)},
                 expect=[f"r5_{route}_done"])
        found = analyse_r5(folder / f"r5_gate_{route}.txt", CORNERS[corner]["vdd"], route)
        for name, value in found.items():
            log(f"{name} = {value}")
        figures.update(found)
    figures["r5_reopen"] = max(figures[f"r5_{route}_reopen"] for route in R5_ROUTES)

    # Fail where the gate reopens, drops a first burst edge or stays open past clr
    faults = []
    if figures["r5_reopen"]:
        faults.append("the gate reopened after the first burst")
    if figures["r5_6db_edges_first"] != 18:
        faults.append(f"the 6 dB route's first burst passed {figures['r5_6db_edges_first']} edges")
    if figures["r5_6db_edges_late"]:
        faults.append("the 6 dB route passed edges of the burst with no preamble")
    for route in R5_ROUTES:
        if figures[f"r5_{route}_open_at_end"]:
            faults.append(f"the gate is still open at the end on the {route} route")
    if faults:
        raise MeasureError(f"R5 at {corner}: " + "; ".join(faults))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the dqs_gate benches at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run-root", default=str(ROOT / "build" / "run" / "dqs_gate"))
    parser.add_argument("--r5", action="store_true", help="also run the two route decks")
    parser.add_argument("--r5-only", action="store_true", help="run only the two route decks")
    args = parser.parse_args()
    figures = {} if args.r5_only else measure(args.corner, args.run_root)
    if args.r5 or args.r5_only:
        figures.update(measure_r5(args.corner, args.run_root))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

"""DQS gate bench driver."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.dqs_rx import TERM_CODE, MeasureError, crossings, read_waves  # noqa: E402
from dolmen.spice import CORNERS, run_deck  # noqa: E402

BENCH = ROOT / "bench"
TCK = 1e-9
TSTART = 4e-9
TBURST = 22 * TCK
# Edges the strobe must carry in each window: bursts A and B, then the seamless pair C and D
EXPECTED = {"dqs_gate_edges_passed": 18, "dqs_gate_edges_passed_gap": 18,
            "dqs_gate_seamless_edges": 34}
WAVES = ["dqs", "dqs_b", "pre", "arm", "clr", "strobe", "strobe_end", "strobe_b", "open",
         "open_end", "ck"]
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

    # Fail on a missed edge, a stray opening or a glitch
    faults = [f"{name} = {figures[name]:.0f}, not {want}" for name, want in EXPECTED.items()
              if figures[name] != want]
    if figures["dqs_gate_opens"] != 3 or figures["dqs_gate_closes"] != 3:
        faults.append(f"{figures['dqs_gate_opens']} openings and {figures['dqs_gate_closes']} "
                      "closes, not 3")
    if figures["dqs_gate_glitches"]:
        faults.append(f"{figures['dqs_gate_glitches']} strobe pulses under 0.3 tCK")
    return figures, faults


def measure(corner, run_root):
    """Edges per burst with no clr between bursts, openings, delay and current at one corner."""
    log(f"two bursts at the minimum gap and a seamless pair at {corner}, no clr between them")
    folder = Path(run_root) / f"dqs_gate_tran_{corner}"
    result = run_deck(BENCH / "dqs_gate_tran.sp", folder, corner, expect=["dqs_gate_idd_ua"])
    figures = {"dqs_gate_idd_ua": result["dqs_gate_idd_ua"]}
    found, faults = analyse(folder / "dqs_gate_tran.txt", CORNERS[corner]["vdd"])
    figures.update(found)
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

"""Strobe delay bench driver."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import CORNERS, LAST_RUN, run_deck  # noqa: E402

DECK = ROOT / "bench" / "strobe_dly_sweep.sp"
OPEN_DECK = ROOT / "bench" / "strobe_dly_open.sp"
CODES = list(range(128))
COARSE = list(range(0, 128, 8))
# Runs side by side, each one ngspice on one thread; the later codes simulate longer, so the
# parts hold fewer of them
PARTS = [(0, 42), (43, 75), (76, 103), (104, 127)]
PER_CODE = ["delay_ps", "ckb_rise_ps", "skew_ps", "dcd_pair_ps", "dcd_ck_ps", "idd_ma",
            "cin_ff", "code_applied"]
PER_COARSE = ["open_d_rise_ps", "open_d_extra_fall_ps", "open_code_applied"]

# Simulated time per code, scaled from tt; the crossed corners take the slow one's
SCALE = {"tt": 1.0, "ss": 1.4, "ff": 0.75}


def log(message):
    print(f"[strobe_dly] {message}", file=sys.stderr, flush=True)


def steps(table):
    return [table[code + 1] - table[code] for code in range(len(table) - 1)]


def sweep(corner, run_root, workers=None, with_open=True):
    """Figures of every one of the 128 codes, the table of their delays and the CPU seconds.

    Each code is set in turn, static during its own transient from idle. The strobe path's
    codes are split over four runs side by side, and a fifth runs the open path at the 16
    coarse codes, which alone set it. Without the open path, opens is empty.
    """
    scale = SCALE.get(corner, SCALE["ss"])
    units = PARTS + (["open"] if with_open else [])

    def part(bounds):
        if bounds == "open":
            log(f"{corner}: open path at the coarse codes")
            expect = [f"{name}_c{code}" for code in COARSE for name in PER_COARSE]
            found = run_deck(OPEN_DECK, Path(run_root) / f"strobe_dly_open_{corner}", corner,
                             {"dscale": scale}, timeout=3600, expect=expect)
            return found, LAST_RUN.cpu
        first, last = bounds
        log(f"{corner}: codes {first} to {last}")
        expect = [f"{name}_c{code}" for code in range(first, last + 1) for name in PER_CODE]
        found = run_deck(DECK, Path(run_root) / f"strobe_dly_sweep_{corner}_{first}", corner,
                         {"dscale": scale, "code_first": first, "code_last": last},
                         timeout=5400, expect=expect)
        return found, LAST_RUN.cpu

    printed, cpu = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers or len(units)) as pool:
        for found, seconds in pool.map(part, units):
            printed.update(found)
            cpu += seconds
    results = {code: {name: printed[f"{name}_c{code}"] for name in PER_CODE} for code in CODES}
    opens = {code: {name: printed[f"{name}_c{code}"] for name in PER_COARSE}
             for code in COARSE} if with_open else {}

    # Each code's bits must be those of the code that it is printed under
    wrong = [code for code in CODES if abs(results[code]["code_applied"] - code) > 0.01]
    wrong += [code for code in opens if abs(opens[code]["open_code_applied"] - code) > 0.01]
    if wrong:
        raise RuntimeError(f"{corner}: the sweep set other bits than its codes {wrong}")
    table = [results[code]["delay_ps"] for code in CODES]
    folder = Path(run_root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "strobe_dly_codes.txt").write_text(
        "# code delay_ps\n" + "".join(f"{code} {delay:.3f}\n" for code, delay in enumerate(table)))
    return results, opens, table, cpu


def skew_figures(corner, results):
    """Worst skew of ck against ckb over the codes, its signed extremes and ck's worst duty
    cycle."""
    worst = max(CODES, key=lambda code: results[code]["dcd_pair_ps"])
    low = min(CODES, key=lambda code: results[code]["skew_ps"])
    high = max(CODES, key=lambda code: results[code]["skew_ps"])
    log(f"{corner}: ckb against ck from {results[low]['skew_ps']:+.1f} ps at code {low} to "
        f"{results[high]['skew_ps']:+.1f} ps at code {high}")
    return {"strobe_dly_dcd_ps": results[worst]["dcd_pair_ps"],
            "strobe_dly_skew_min_ps": results[low]["skew_ps"],
            "strobe_dly_skew_max_ps": results[high]["skew_ps"],
            "strobe_dly_ck_duty_ps": max(r["dcd_ck_ps"] for r in results.values())}


def measure_skew(corner, run_root, workers=None):
    """Worst skew of ck against ckb over the 128 codes, the strobe path alone."""
    results, _, _, cpu = sweep(corner, run_root, workers, with_open=False)
    figures = skew_figures(corner, results)
    figures["strobe_dly_sweep_cpu_s"] = cpu
    log(f"{corner}: sweep took {cpu:.0f} CPU s")
    return figures


def measure(corner, run_root, workers=None):
    """Delay range, step, monotonicity, duty-cycle distortion, open_d and supply at one corner."""
    started = time.time()
    results, opens, table, cpu = sweep(corner, run_root, workers)
    code_steps = steps(table)
    coarse_delay = [results[8 * coarse]["delay_ps"] for coarse in range(16)]

    figures = {
        "delay_code0_ps": results[0]["delay_ps"],
        "delay_range_ps": results[127]["delay_ps"] - results[0]["delay_ps"],
        "delay_step_ps": max(code_steps),
        "delay_step_min_ps": min(code_steps),
        "delay_monotonic": 1.0 if min(code_steps) > 0 else 0.0,
        "delay_tap_mean_ps": (coarse_delay[15] - coarse_delay[0]) / 15,
        "delay_fine_span_ps": table[7] - table[0],
        "open_d_extra_fall_ps": min(r["open_d_extra_fall_ps"] for r in opens.values()),
        "open_d_lead_code0_ps": results[0]["delay_ps"] - opens[0]["open_d_rise_ps"],
        "strobe_dly_idd_ma": results[127]["idd_ma"],
        "strobe_dly_cin_ff": results[0]["cin_ff"],
        "strobe_dly_sweep_cpu_s": cpu,
    }
    figures.update(skew_figures(corner, results))
    worst = max(range(127), key=lambda code: code_steps[code])
    lowest = min(range(127), key=lambda code: code_steps[code])
    log(f"{corner}: largest step {code_steps[worst]:.1f} ps from code {worst}, "
        f"smallest {code_steps[lowest]:.1f} ps from code {lowest}")
    log(f"{corner}: sweep took {cpu:.0f} CPU s, done in {time.time() - started:.0f} s")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the strobe delay sweep at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run-root", default=str(ROOT / "build" / "run" / "strobe_dly"))
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default one a part)")
    parser.add_argument("--skew-only", action="store_true",
                        help="sweep the strobe path alone and print its skew")
    args = parser.parse_args()
    if args.skew_only:
        figures = measure_skew(args.corner, args.run_root, args.workers)
    else:
        figures = measure(args.corner, args.run_root, args.workers)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()

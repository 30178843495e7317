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
# Runs side by side, each one ngspice on one thread, as first code, last code and stride; the
# later codes simulate longer, so the parts hold fewer of them
PARTS = [(0, 42, 1), (43, 75, 1), (76, 103, 1), (104, 127, 1)]
# The model's fit in the lane bench takes the coarse codes and the fine steps of one tap. Of
# the 16 taps, tap 2's table came nearest this bench's sweep of every code at tt, ss and ff
# together.
FINE_TAP = 2
FIT_PARTS = [(0, 120, 8), (8 * FINE_TAP + 1, 8 * FINE_TAP + 7, 1)]
PER_CODE = ["delay_ps", "ckb_rise_ps", "skew_ps", "dcd_pair_ps", "dcd_ck_ps", "idd_ma",
            "cin_ff", "code_applied"]
PER_COARSE = ["open_d_rise_ps", "open_d_extra_fall_ps", "open_code_applied"]

# Simulated time per code, scaled from tt; the crossed corners take the slow one's
SCALE = {"tt": 1.0, "ss": 1.4, "ff": 0.75}


def log(message):
    print(f"[strobe_dly] {message}", file=sys.stderr, flush=True)


def steps(table):
    return [table[code + 1] - table[code] for code in range(len(table) - 1)]


def part_codes(part):
    first, last, stride = part
    return list(range(first, last + 1, stride))


def run_codes(corner, run_root, parts, workers=None, with_open=True):
    """Figures of the codes of each part, those of the open path at the coarse codes, and the
    CPU seconds.

    Each code is set in turn, static during its own transient from idle, so a code gives the
    same figures in any part. The parts run side by side, and one more runs the open path at the
    16 coarse codes, which alone set it. Without the open path, opens is empty.
    """
    scale = SCALE.get(corner, SCALE["ss"])
    units = list(parts) + (["open"] if with_open else [])

    def part(bounds):
        if bounds == "open":
            log(f"{corner}: open path at the coarse codes")
            expect = [f"{name}_c{code}" for code in COARSE for name in PER_COARSE]
            found = run_deck(OPEN_DECK, Path(run_root) / f"strobe_dly_open_{corner}", corner,
                             {"dscale": scale}, timeout=3600, expect=expect)
            return found, LAST_RUN.cpu
        first, last, stride = bounds
        log(f"{corner}: codes {first} to {last}" + (f" in steps of {stride}" if stride > 1 else ""))
        expect = [f"{name}_c{code}" for code in part_codes(bounds) for name in PER_CODE]
        found = run_deck(DECK, Path(run_root) / f"strobe_dly_sweep_{corner}_{first}", corner,
                         {"dscale": scale, "code_first": first, "code_last": last,
                          "code_step": stride}, timeout=5400, expect=expect)
        return found, LAST_RUN.cpu

    printed, cpu = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers or len(units)) as pool:
        for found, seconds in pool.map(part, units):
            printed.update(found)
            cpu += seconds
    codes = sorted({code for bounds in parts for code in part_codes(bounds)})
    results = {code: {name: printed[f"{name}_c{code}"] for name in PER_CODE} for code in codes}
    opens = {code: {name: printed[f"{name}_c{code}"] for name in PER_COARSE}
             for code in COARSE} if with_open else {}

    # Each code's bits must be those of the code that it is printed under
    wrong = [code for code in codes if abs(results[code]["code_applied"] - code) > 0.01]
    wrong += [code for code in opens if abs(opens[code]["open_code_applied"] - code) > 0.01]
    if wrong:
        raise RuntimeError(f"{corner}: the sweep set other bits than its codes {wrong}")
    return results, opens, cpu


def write_table(run_root, table, source):
    folder = Path(run_root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "strobe_dly_codes.txt").write_text(
        f"# {source}\n# code delay_ps\n"
        + "".join(f"{code} {delay:.3f}\n" for code, delay in enumerate(table)))


def sweep(corner, run_root, workers=None, with_open=True):
    """Figures of every one of the 128 codes, the table of their delays and the CPU seconds."""
    results, opens, cpu = run_codes(corner, run_root, PARTS, workers, with_open)
    table = [results[code]["delay_ps"] for code in CODES]
    write_table(run_root, table, f"every code simulated at {corner}")
    return results, opens, table, cpu


def fit_table(results):
    """The 128 delays from the coarse codes and the fine steps of FINE_TAP.

    Each code's delay is its coarse code's simulated delay plus the simulated step of the same
    fine code over the coarse code of tap FINE_TAP, since the fine loads hang on the line's
    output, which the edge reaches after its turn at any tap.
    """
    base = 8 * FINE_TAP
    fine = [results[base + fine]["delay_ps"] - results[base]["delay_ps"] for fine in range(8)]
    return [results[8 * (code // 8)]["delay_ps"] + fine[code % 8] for code in CODES]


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


def measure_fit(corner, run_root, workers=None):
    """The table and the open path's figures that the model's fit takes, from 23 codes.

    The coarse codes and one tap's fine codes are simulated here, in this bench's own folder;
    the sweep of all 128 codes, and every row on the strobe delay, are the blocks bench's.
    """
    started = time.time()
    results, opens, cpu = run_codes(corner, run_root, FIT_PARTS, workers)
    table = fit_table(results)
    write_table(run_root, table, f"coarse codes and tap {FINE_TAP}'s fine steps simulated at "
                f"{corner}, the other codes built from them")
    steps_built = steps(table)
    log(f"{corner}: table of {len(results)} codes, steps {min(steps_built):.1f} to "
        f"{max(steps_built):.1f} ps, {cpu:.0f} CPU s, done in {time.time() - started:.0f} s")
    return {
        "open_d_extra_fall_ps": min(r["open_d_extra_fall_ps"] for r in opens.values()),
        "open_d_lead_code0_ps": results[0]["delay_ps"] - opens[0]["open_d_rise_ps"],
    }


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

    # Compare the lane's table, built from 23 of these codes, with the whole sweep
    built = fit_table(results)
    misses = [abs(built[code] - table[code]) for code in CODES]
    worst_miss = max(CODES, key=lambda code: misses[code])
    figures["delay_fit_table_error_ps"] = misses[worst_miss]
    log(f"{corner}: the lane's table from the coarse codes and tap {FINE_TAP} is within "
        f"{misses[worst_miss]:.2f} ps of the sweep, the most at code {worst_miss}")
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

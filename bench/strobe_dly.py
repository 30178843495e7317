"""Strobe delay bench driver."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

DECK = ROOT / "bench" / "strobe_dly_sweep.sp"
COARSE = [8 * coarse for coarse in range(16)]
FINE = list(range(1, 8))
CODES = COARSE + FINE + [127]
PER_CODE = ["delay_ps", "ckb_rise_ps", "dcd_pair_ps", "dcd_ck_ps", "open_d_rise_ps",
            "open_d_extra_fall_ps", "idd_ma", "cin_ff"]

# Simulated time per code, scaled from tt
SCALE = {"tt": 1.0, "ss": 1.4, "ff": 0.75}


def log(message):
    print(f"[strobe_dly] {message}", file=sys.stderr, flush=True)


def code_table(coarse_delay, fine_offset_low, fine_offset_high):
    """Delay of every code from coarse delays at fine 0 and fine offsets at two coarse codes.

    The fine offsets are interpolated linearly in the coarse code between the two coarse codes
    where they were measured.
    """
    table = []
    for code in range(128):
        coarse, fine = divmod(code, 8)
        weight = coarse / 15
        offset = (1 - weight) * fine_offset_low[fine] + weight * fine_offset_high[fine]
        table.append(coarse_delay[coarse] + offset)
    return table


def steps(table):
    return [table[code + 1] - table[code] for code in range(len(table) - 1)]


def sweep(corner, run_root):
    """Figures of each simulated code, and the delay of every code derived from them.

    One ngspice run sets each code in turn, static during its transient: the 16 coarse codes at
    fine 0, the fine codes 1 to 7 at coarse 0, and code 127 (fine 7 at coarse 15). The fine
    offsets at coarse 15 are those at coarse 0 scaled to the span of code 127 over code 120, and
    every step between successive codes is derived from these.
    """
    log(f"{corner}: {len(CODES)} codes in one run")
    expect = [f"{name}_c{code}" for code in CODES for name in PER_CODE]
    printed = run_deck(DECK, Path(run_root) / f"strobe_dly_sweep_{corner}", corner,
                       {"dscale": SCALE[corner]}, timeout=900, expect=expect)
    results = {code: {name: printed[f"{name}_c{code}"] for name in PER_CODE} for code in CODES}

    coarse_delay = [results[code]["delay_ps"] for code in COARSE]
    fine_low = [0.0] + [results[code]["delay_ps"] - results[0]["delay_ps"] for code in FINE]
    span_low = fine_low[7]
    span_high = results[127]["delay_ps"] - results[120]["delay_ps"]
    if span_low <= 0:
        raise RuntimeError(f"strobe_dly: fine span at coarse 0 is {span_low:.1f} ps at {corner}")
    fine_high = [offset * span_high / span_low for offset in fine_low]
    return results, code_table(coarse_delay, fine_low, fine_high)


def measure(corner, run_root):
    """Delay range, step, monotonicity, duty-cycle distortion, open_d and supply at one corner."""
    started = time.time()
    results, table = sweep(corner, run_root)
    code_steps = steps(table)
    coarse_delay = [results[code]["delay_ps"] for code in COARSE]

    figures = {
        "delay_code0_ps": results[0]["delay_ps"],
        "delay_range_ps": results[127]["delay_ps"] - results[0]["delay_ps"],
        "delay_step_ps": max(code_steps),
        "delay_step_min_ps": min(code_steps),
        "delay_monotonic": 1.0 if min(code_steps) > 0 else 0.0,
        "delay_tap_mean_ps": (coarse_delay[15] - coarse_delay[0]) / 15,
        "delay_fine_span_ps": table[7] - table[0],
        "strobe_dly_dcd_ps": max(r["dcd_pair_ps"] for r in results.values()),
        "strobe_dly_ck_duty_ps": max(r["dcd_ck_ps"] for r in results.values()),
        "open_d_extra_fall_ps": min(r["open_d_extra_fall_ps"] for r in results.values()),
        "open_d_lead_code0_ps": results[0]["delay_ps"] - results[0]["open_d_rise_ps"],
        "strobe_dly_idd_ma": results[127]["idd_ma"],
        "strobe_dly_cin_ff": results[0]["cin_ff"],
    }
    worst = max(range(127), key=lambda code: code_steps[code])
    lowest = min(range(127), key=lambda code: code_steps[code])
    log(f"{corner}: largest step {code_steps[worst]:.1f} ps from code {worst}, "
        f"smallest {code_steps[lowest]:.1f} ps from code {lowest}")
    log(f"{corner}: done in {time.time() - started:.0f} s")
    return figures

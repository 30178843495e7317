"""Slicer bench driver."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

DECK = ROOT / "bench" / "slicer_tran.sp"
COMMON_MODES = [1.2, 1.5]
FIGURES = ["slicer_clk_to_q_ps", "slicer_clk_to_q_300mv_ps", "slicer_resolve_5mv",
           "slicer_kickback_mv", "slicer_kickback_cm_mv", "slicer_clk_cap_ff", "slicer_idd_ua"]

# Worst of the common modes for each figure
WORST = {"slicer_clk_to_q_ps": max, "slicer_clk_to_q_300mv_ps": max, "slicer_resolve_5mv": min,
         "slicer_kickback_mv": max, "slicer_kickback_cm_mv": max, "slicer_clk_cap_ff": max,
         "slicer_idd_ua": max}


def log(message):
    print(f"[slicer] {message}", file=sys.stderr, flush=True)


def measure(corner, run_root):
    """Clock to output, resolution, kickback, clock load and supply at both ends of the common mode."""
    runs = []
    for vcm in COMMON_MODES:
        started = time.time()
        log(f"{corner}: input common mode {vcm} V")
        printed = run_deck(DECK, Path(run_root) / f"slicer_tran_{corner}_cm{int(vcm * 1000)}",
                           corner, {"vcm": vcm}, timeout=600, expect=FIGURES)
        runs.append(printed)
        log(f"{corner}: {vcm} V: clock to output {printed['slicer_clk_to_q_ps']:.0f} ps, "
            f"resolved {printed['slicer_resolve_5mv']:.0f}, {time.time() - started:.0f} s")

    # A 5 mV cycle that did not resolve leaves no delay to report
    if any(run["slicer_resolve_5mv"] < 1 for run in runs):
        log(f"{corner}: a 5 mV decision was wrong or late")
    return {name: WORST[name](run[name] for run in runs) for name in FIGURES}

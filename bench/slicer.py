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

"""DQS gate bench driver."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

BENCH = ROOT / "bench"
# Codes nearest 40 ohm in the termination sweep at each corner, used when no code is given
TERM_CODE = {"tt": 11, "ss": 13, "ff": 9}
FIGURES = ["dqs_gate_open_delay_ns", "dqs_gate_pre_to_open_ns", "dqs_gate_edges_passed", "dqs_gate_edges_passed_gap",
           "dqs_gate_seamless_edges", "dqs_gate_glitches", "dqs_gate_opens", "dqs_gate_closes",
           "dqs_gate_strobe_edges", "dqs_gate_strobe_b_edges", "dqs_gate_delay_ps",
           "dqs_gate_dcd_ps", "dqs_gate_idd_ua"]
R5 = {"6db": ["r5_opens", "r5_reopen", "r5_edges_first", "r5_edges_late", "r5_6db_closed_by_clr"],
      "25db": ["r5_opens", "r5_reopen", "r5_edges_first", "r5_edges_late",
               "r5_25db_closed_by_clr"]}


def log(message):
    print(f"[dqs_gate] {message}", file=sys.stderr, flush=True)


def measure(corner, run_root):
    """Opening time, edges per burst, glitches and the seamless pair at one corner."""
    log(f"two bursts at the minimum gap and a seamless pair at {corner}")
    result = run_deck(BENCH / "dqs_gate_tran.sp", Path(run_root) / f"dqs_gate_tran_{corner}",
                      corner, expect=FIGURES)
    figures = {name: float(result[name]) for name in FIGURES}
    for name, value in figures.items():
        log(f"{name} = {value:.4g}")
    return figures


def measure_r5(corner, run_root, term_code=None):
    """Long postamble and missing preamble through the 6 dB and 25 dB routes."""
    params = {"term_code": int(TERM_CODE[corner] if term_code is None else term_code)}
    figures = {}
    for route, names in R5.items():
        log(f"postamble and missing preamble, {route} route at {corner}")
        result = run_deck(BENCH / f"r5_gate_{route}.sp", Path(run_root) / f"r5_gate_{route}_{corner}",
                          corner, params, expect=names)
        for name in names:
            key = name if name.startswith(f"r5_{route}") else name.replace("r5_", f"r5_{route}_")
            figures[key] = float(result[name])
            log(f"{key} = {figures[key]:.4g}")
    figures["r5_reopen"] = max(figures["r5_6db_reopen"], figures["r5_25db_reopen"])
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the dqs_gate benches at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run-root", default=str(ROOT / "build" / "run"))
    parser.add_argument("--r5", action="store_true", help="also run the two route decks")
    args = parser.parse_args()
    figures = measure(args.corner, args.run_root)
    if args.r5:
        figures.update(measure_r5(args.corner, args.run_root))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

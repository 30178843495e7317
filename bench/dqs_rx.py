"""DQS receiver bench driver."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

BENCH = ROOT / "bench"
# Codes nearest 40 ohm in the termination sweep at each corner, used when no code is given
TERM_CODE = {"tt": 11, "ss": 13, "ff": 9}
FIGURES = ["dqs_rx_delay_ps", "dqs_rx_dcd_ps", "dqs_rx_first_edge_shift_ps",
           "dqs_rx_preamble_edge_shift_ps", "dqs_rx_pre_delay_ns", "dqs_rx_pre_idle_v",
           "dqs_rx_pre_end_v", "dqs_rx_dqs_idle_v", "dqs_rx_dqs_end_v", "dqs_rx_idd_ma",
           "dqs_rx_idd_pd_ua"]


def log(message):
    print(f"[dqs_rx] {message}", file=sys.stderr, flush=True)


def measure(corner, run_root, term_code=None):
    """Delay, duty cycle, first-edge shift, pre timing and supply current at one corner."""
    params = {"term_code": int(TERM_CODE[corner] if term_code is None else term_code)}
    log(f"burst through the 6 dB route at {corner}")
    result = run_deck(BENCH / "dqs_rx_tran.sp", Path(run_root) / f"dqs_rx_tran_{corner}", corner,
                      params, expect=FIGURES)
    figures = {name: float(result[name]) for name in FIGURES}
    for name, value in figures.items():
        log(f"{name} = {value:.4g}")
    return figures

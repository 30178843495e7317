"""Pad clamp bench driver."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

BENCH = ROOT / "bench"
FIGURES = ["esd_cap_ff", "esd_leak_na", "esd_clamp_ma_at_minus_0p5v", "esd_clamp_ma_at_vddq_plus_0p6v"]


def log(message):
    print(f"[esd] {message}", file=sys.stderr, flush=True)


def measure(corner, run_root):
    """Pad capacitance, leakage and the clamp curve at one corner."""
    run_dir = Path(run_root) / f"esd_pad_{corner}"
    log(f"capacitance and clamp curve at {corner}")
    found = run_deck(BENCH / "esd_pad.sp", run_dir, corner, expect=FIGURES)
    figures = {name: found[name] for name in FIGURES}

    # Check the saved clamp curve
    curve = np.loadtxt(run_dir / "esd_iv.txt")
    if curve.ndim != 2 or curve.shape[1] != 2 or curve[0, 0] > -0.59 or not np.all(np.diff(curve[:, 1]) >= 0):
        raise RuntimeError(f"esd: clamp curve in {run_dir / 'esd_iv.txt'} is incomplete or not monotonic")
    log(f"clamp curve of {len(curve)} points in {run_dir / 'esd_iv.txt'}")
    return figures

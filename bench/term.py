"""Termination bench driver."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

BENCH = ROOT / "bench"
CODES = range(16)
TARGET_OHM = 40.0


def log(message):
    print(f"[term] {message}", file=sys.stderr, flush=True)


def select_code(ohms):
    """Calibration stand-in: the code whose resistance is closest to the target."""
    return min((code for code in CODES if code > 0), key=lambda code: abs(ohms[code] - TARGET_OHM))


def linearity_pct(table_path, code):
    """Largest change of the code's resistance from its value at the lowest pad voltage."""
    columns = np.loadtxt(table_path)
    if columns.ndim != 2 or columns.shape[1] != 2 * 17:
        raise RuntimeError(f"term: unexpected columns in {table_path}")
    pad = columns[:, 0]
    vddq = columns[:, 1]
    current = -columns[:, 2 * code + 3]
    if np.any(current <= 0):
        raise RuntimeError(f"term: code {code} carries no current in part of the sweep")
    ohm = (vddq - pad) / current
    return 100.0 * float(np.max(np.abs(ohm / ohm[0] - 1.0)))


def measure(corner, run_root):
    """Every code's resistance, the calibrated code, linearity, leakage and pad capacitance."""
    run_root = Path(run_root)
    figures = {}

    # Sweep every code at the pad's low level
    log(f"code sweep at {corner}")
    sweep_dir = run_root / f"term_sweep_{corner}"
    expect = [f"sweep_ohm_code{code}" for code in CODES] + ["sweep_off_ua"]
    sweep = run_deck(BENCH / "term_sweep.sp", sweep_dir, corner, expect=expect)
    ohms = {code: sweep[f"sweep_ohm_code{code}"] for code in CODES}
    for code in CODES:
        figures[f"term_ohm_code{code}"] = ohms[code]
    figures["term_off_ua"] = sweep["sweep_off_ua"]

    # Calibrate
    code = select_code(ohms)
    log(f"calibration picks code {code} ({ohms[code]:.2f} ohm at the pad's low level)")
    figures["term_code"] = float(code)
    figures["term_linearity_pct"] = linearity_pct(sweep_dir / "term_sweep.txt", code)

    # Load the pad with the far end at the chosen code
    log(f"far-end load and pad capacitance at code {code}")
    bits = {f"b{bit}": (code >> bit) & 1 for bit in range(4)}
    load = run_deck(BENCH / "term_load.sp", run_root / f"term_load_{corner}", corner, bits,
                    expect=["load_ohm", "load_pad_v", "load_cap_ff", "load_cap_off_ff"])
    figures["term_ohm"] = load["load_ohm"]
    figures["term_pad_v"] = load["load_pad_v"]
    figures["term_cap_ff"] = load["load_cap_ff"]
    figures["term_cap_off_ff"] = load["load_cap_off_ff"]
    return figures

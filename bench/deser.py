"""Deserialiser bench driver."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

DECK = ROOT / "bench" / "deser_tran.sp"
SKIPS = [0, 1, 2]


def log(message):
    print(f"[deser] {message}", file=sys.stderr, flush=True)


def measure(corner, run_root):
    """Bits, word clocks and output timing at skips 0, 1 and 2, two bursts each.

    Each skip is a run of its own, because ngspice sets up three deserialisers in one
    netlist several times slower than one.
    """
    figures = {}
    setup, hold, pulses = [], [], []
    for skip in SKIPS:
        started = time.time()
        log(f"{corner}: skip {skip}")
        names = [f"{name}_s{skip}" for name in
                 ("deser_bits_wrong", "deser_wclk_pulses", "deser_setup_ps", "deser_hold_ps")]
        printed = run_deck(DECK, Path(run_root) / f"deser_tran_{corner}_s{skip}", corner,
                           {"skip": skip}, timeout=1800, expect=names)
        figures[f"deser_bits_wrong_s{skip}"] = printed[f"deser_bits_wrong_s{skip}"]
        pulses.append(printed[f"deser_wclk_pulses_s{skip}"])
        setup.append(printed[f"deser_setup_ps_s{skip}"])
        hold.append(printed[f"deser_hold_ps_s{skip}"])
        log(f"{corner}: skip {skip}: {printed[f'deser_bits_wrong_s{skip}']:.0f} bits wrong, "
            f"setup {setup[-1]:.0f} ps, hold {hold[-1]:.0f} ps, {time.time() - started:.0f} s")

    # Report the pulse count that is furthest from two per burst
    figures["deser_wclk_pulses"] = max(pulses, key=lambda count: abs(count - 2))
    figures["deser_setup_ps"] = min(setup)
    figures["deser_hold_ps"] = min(hold)
    return figures

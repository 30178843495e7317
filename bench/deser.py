"""Deserialiser bench driver."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import LAST_RUN, run_deck  # noqa: E402

DECK = ROOT / "bench" / "deser_tran.sp"
SKIPS = [0, 1, 2]
PER_SKIP = ["deser_bits_wrong", "deser_wclk_pulses", "deser_setup_ps", "deser_hold_ps",
            "deser_stand_in_lag_min_ps", "deser_stand_in_lag_max_ps"]


def log(message):
    print(f"[deser] {message}", file=sys.stderr, flush=True)


def measure_fit(corner, run_root):
    """Bits, word clocks and output timing at skip 0 alone, whose setup the model's fit takes."""
    return measure(corner, run_root, skips=SKIPS[:1])


def measure(corner, run_root, skips=SKIPS):
    """Bits, half, word clocks and output timing at skips 0, 1 and 2, two bursts each.

    Each skip is a run of its own, because ngspice sets up three deserialisers in one
    netlist several times slower than one.
    """
    runs = {}
    for skip in skips:
        log(f"{corner}: skip {skip}")
        names = [f"{name}_s{skip}" for name in PER_SKIP]
        printed = run_deck(DECK, Path(run_root) / f"deser_tran_{corner}_s{skip}", corner,
                           {"skip": skip}, timeout=3000, expect=names)
        runs[skip] = {name: printed[f"{name}_s{skip}"] for name in PER_SKIP}
        run = runs[skip]
        log(f"{corner}: skip {skip}: {run['deser_bits_wrong']:.0f} bits wrong, "
            f"setup {run['deser_setup_ps']:.0f} ps, hold {run['deser_hold_ps']:.0f} ps, "
            f"{LAST_RUN.cpu:.0f} CPU s")

        # The deck voids a run without four word clocks; two a burst is all that passes here
        if run["deser_wclk_pulses"] != 2:
            raise RuntimeError(f"deser at {corner}, skip {skip}: "
                               f"{run['deser_wclk_pulses']:g} word clocks a burst, not 2")

    figures = {f"{name}_s{skip}": run[name] for skip, run in runs.items() for name in PER_SKIP
               if not name.startswith("deser_stand_in")}
    figures["deser_bits_wrong"] = sum(run["deser_bits_wrong"] for run in runs.values())
    figures["deser_wclk_pulses"] = max(run["deser_wclk_pulses"] for run in runs.values())
    figures["deser_setup_ps"] = min(run["deser_setup_ps"] for run in runs.values())
    figures["deser_hold_ps"] = min(run["deser_hold_ps"] for run in runs.values())
    figures["deser_stand_in_lag_min_ps"] = min(run["deser_stand_in_lag_min_ps"]
                                               for run in runs.values())
    figures["deser_stand_in_lag_max_ps"] = max(run["deser_stand_in_lag_max_ps"]
                                               for run in runs.values())
    return figures

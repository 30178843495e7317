"""Slicer offset bench."""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen import spice  # noqa: E402

DECK = ROOT / "bench" / "offset.sp"
FIGURES = ["offset_mv", "offset_history_mv", "offset_f_mv", "offset_f_history_mv"]


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] offset: {message}", file=sys.stderr, flush=True)


def deck_text(text):
    """The deck with the corner's models and the cells included after its title line.

    The deck itself includes nothing, as a deck that signoff feeds, so the sample's mismatch
    comes in with the corner's header, as it would there.
    """
    title, *body = text.splitlines()
    return "\n".join([title, ".include corner.spice", ".include cells.spice"] + body) + "\n"


def run_root(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "run" / f"offset_{corner}"


def main():
    started = time.monotonic()
    corner = spice.current_corner()
    folder = run_root(corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Search both slicers' thresholds in one run of the deck
    deck = folder / "offset.sp"
    deck.write_text(deck_text(DECK.read_text()))
    log(f"trim search of both slicers at {corner} on {spice.netlist_source()}")
    figures = spice.run_deck(deck, folder, corner, expect=FIGURES, timeout=600)
    log(f"slicer r {figures['offset_mv']:+.3f} mV, slicer f {figures['offset_f_mv']:+.3f} mV")

    # Report the bench's CPU, its own and its run's, and its time
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    wall = time.monotonic() - started
    log(f"{cpu:.0f} CPU s in {wall:.0f} s")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.10g}", flush=True)
    print(f"cpu_s = {cpu:.6g}", flush=True)
    print(f"wall_s = {wall:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)

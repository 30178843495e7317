"""Channel bench: route losses and the far-end driver."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from dolmen.spice import run_deck  # noqa: E402

ROUTE_FIGURES = ["route_loss_db", "route8_loss_db", "route25_loss_db"]
POD_FIGURES = ["pod_edge_ps", "pod_fall_ps", "pod_rise_ps", "pod_low_v", "pod_high_v", "pod_ron_ohm"]


def measure(corner, run_root):
    run_root = Path(run_root)
    figures = {}

    # Run the route sweep
    print(f"channel {corner}: route_ac", file=sys.stderr)
    found = run_deck(HERE / "route_ac.sp", run_root / f"route_ac_{corner}", corner, expect=ROUTE_FIGURES)
    figures.update({name: found[name] for name in ROUTE_FIGURES})

    # Run the driver edges
    print(f"channel {corner}: pod_edge", file=sys.stderr)
    found = run_deck(HERE / "pod_edge.sp", run_root / f"pod_edge_{corner}", corner, expect=POD_FIGURES)
    figures.update({name: found[name] for name in POD_FIGURES})

    for name, value in figures.items():
        print(f"channel {corner}: {name} = {value:.4g}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Measure the routes and the far-end driver.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(HERE.parent / "build" / "run" / "channel"))
    args = parser.parse_args()
    for name, value in measure(args.corner, args.dir).items():
        print(f"{name} = {value:.6g}")

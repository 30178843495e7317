"""Channel bench: route losses and the far-end driver."""

import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from dolmen.spice import run_deck  # noqa: E402

ROUTE_FIGURES = ["route_loss_db", "route8_loss_db", "route25_loss_db"]
POD_FIGURES = ["pod_edge_ps", "pod_fall_ps", "pod_rise_ps", "pod_low_v", "pod_high_v", "pod_ron_ohm",
               "pod_gate_edge_ps"]
PULSE_FIGURES = ["pod_pulse_swing_pct", "pod_pulse_width_ps", "pod_pulse_width_error_ps",
                 "pod_pulse_delay_ps", "pod_pulse_near_swing_pct", "pod_pulse_near_width_ps",
                 "pod_pulse_near_width_error_ps", "pod_pulse_near_delay_ps", "pod_toggle_swing_pct",
                 "pod_toggle_near_swing_pct"]


def run_timed(deck, folder, corner, expect):
    """Run one deck and log its CPU time."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = run_deck(HERE / deck, folder, corner, expect=expect)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"channel {corner}: {deck} took {cpu:.1f} CPU s", file=sys.stderr)
    return {name: found[name] for name in expect}


def measure(corner, run_root):
    run_root = Path(run_root)
    figures = {}

    # Run the route sweep
    print(f"channel {corner}: route_ac", file=sys.stderr)
    figures.update(run_timed("route_ac.sp", run_root / f"route_ac_{corner}", corner, ROUTE_FIGURES))

    # Run the driver edges
    print(f"channel {corner}: pod_edge", file=sys.stderr)
    figures.update(run_timed("pod_edge.sp", run_root / f"pod_edge_{corner}", corner, POD_FIGURES))

    # Run the lone pulse and the toggle through the 6 dB route
    print(f"channel {corner}: pod_pulse", file=sys.stderr)
    figures.update(run_timed("pod_pulse.sp", run_root / f"pod_pulse_{corner}", corner, PULSE_FIGURES))

    for name, value in figures.items():
        print(f"channel {corner}: {name} = {value:.4g}", file=sys.stderr)
    return figures


def measure_fit(corner, run_root):
    """Route loss and the driver's on-resistance, which the model's fit takes."""
    run_root = Path(run_root)
    figures = run_timed("route_ac.sp", run_root / f"route_ac_{corner}", corner, ROUTE_FIGURES)
    figures.update(run_timed("pod_edge.sp", run_root / f"pod_edge_{corner}", corner, POD_FIGURES))
    return figures


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Measure the routes and the far-end driver.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(HERE.parent / "build" / "run" / "channel"))
    args = parser.parse_args()
    for name, value in measure(args.corner, args.dir).items():
        print(f"{name} = {value:.6g}")

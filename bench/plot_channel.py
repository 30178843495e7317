# Route loss plot: this script generates doc/plots/channel_loss.png from bench/route_ac.sp at tt

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

ROUTES = [("route6, 30 mm", "route_loss_db"), ("route8, 41.3 mm", "route8_loss_db"),
          ("route25, 140 mm", "route25_loss_db")]


def main():
    run_dir = ROOT / "build" / "run" / "plot_channel"

    # Sweep the three routes
    print("plot_channel: running route_ac.sp at tt", file=sys.stderr)
    figures = run_deck(HERE / "route_ac.sp", run_dir, "tt", expect=[name for _, name in ROUTES])
    sweep = np.loadtxt(run_dir / "route_s21.txt")
    if sweep.ndim != 2 or sweep.shape[1] != 7:
        raise SystemExit("plot_channel: route_s21.txt does not hold three complex traces")

    # Draw |S21| in dB
    freq = sweep[:, 0] / 1e9
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for k, (label, name) in enumerate(ROUTES):
        s21 = sweep[:, 1 + 2 * k] + 1j * sweep[:, 2 + 2 * k]
        axis.plot(freq, 20 * np.log10(np.abs(s21)), label=f"{label} ({figures[name]:.1f} dB at 1 GHz)")
    axis.axvline(1.0, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 4)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S21| (dB), 40 ohm ports")
    axis.set_title("Route insertion loss, schematic, tt", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()

    # Write the PNG
    out = ROOT / "doc" / "plots" / "channel_loss.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    size = out.stat().st_size
    print(f"plot_channel: wrote {out.relative_to(ROOT)} ({size // 1024} KiB)", file=sys.stderr)
    if size > 100 * 1024:
        raise SystemExit("plot_channel: the PNG is over 100 KiB")


if __name__ == "__main__":
    main()

"""Deserialiser bench driver."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import LAST_RUN, run_deck  # noqa: E402

DECK = ROOT / "bench" / "deser_tran.sp"
BLOCK = ROOT / "blocks" / "deser.sp"
CODES = [0, 127]
SKIPS = [0, 1, 2]
# A burst alone, one at the minimum gap and four seamless bursts, two groups a burst
GROUPS = 12
PER_RUN = ["deser_bits_wrong", "deser_wclk_pulses", "deser_setup_ps", "deser_hold_ps",
           "deser_wclk_width_ps", "deser_wclk_width_max_ps", "deser_wclk_delay_ps",
           "deser_wclk_delay_min_ps", "deser_wclk_period_min_ps", "deser_wclk_period_max_ps",
           "deser_stand_in_lag_min_ps", "deser_stand_in_lag_max_ps"]
WORKERS = 2


def log(message):
    print(f"[deser] {message}", file=sys.stderr, flush=True)


def device_count(path=BLOCK, cell="deser"):
    """MOSFETs of a cell, counted through its subcircuits."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    bodies = {match.group(1).lower(): match.group(2) for match in
              re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    if cell not in bodies:
        raise RuntimeError(f"no subcircuit {cell} in {path}")

    def count(name):
        total = 0
        for line in re.findall(r"^x\S*\s[^\n]*", bodies[name], re.M | re.I):
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            model = words[-1].lower()
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                total += 1
            elif model in bodies:
                total += count(model)
            elif not model.startswith("sky130_fd_pr__"):
                raise RuntimeError(f"{path}: {line.split()[0]} names an unknown cell {model}")
        return total

    return count(cell)


def run(corner, run_root, code, skip):
    """Figures of one run, with its CPU seconds."""
    folder = Path(run_root) / f"deser_tran_{corner}_c{code}_s{skip}"
    printed = run_deck(DECK, folder, corner, {"code": code, "skip": skip}, timeout=3600,
                       expect=PER_RUN)
    figures = {name: printed[name] for name in PER_RUN}
    figures["cpu_s"] = LAST_RUN.cpu
    log(f"{corner}: code {code}, skip {skip}: {figures['deser_bits_wrong']:.0f} bits wrong, "
        f"{figures['deser_wclk_pulses']:.0f} word clocks, setup {figures['deser_setup_ps']:.0f} ps, "
        f"hold {figures['deser_hold_ps']:.0f} ps, wclk {figures['deser_wclk_width_ps']:.0f} ps wide "
        f"and {figures['deser_wclk_delay_ps']:.0f} ps late, period "
        f"{figures['deser_wclk_period_min_ps']:.0f} to {figures['deser_wclk_period_max_ps']:.0f} ps, "
        f"{figures['cpu_s']:.0f} CPU s")

    # Every group must bring one word clock, else its bits went unchecked
    if figures["deser_wclk_pulses"] != GROUPS:
        raise RuntimeError(f"deser at {corner}, code {code}, skip {skip}: "
                           f"{figures['deser_wclk_pulses']:g} word clocks for {GROUPS} groups")
    return figures


def combine(runs):
    """Worst figures over the runs."""
    values = list(runs.values())
    return {
        "deser_bits_wrong": sum(r["deser_bits_wrong"] for r in values),
        "deser_wclk_pulses": min(r["deser_wclk_pulses"] for r in values),
        "deser_setup_ps": min(r["deser_setup_ps"] for r in values),
        "deser_hold_ps": min(r["deser_hold_ps"] for r in values),
        "deser_wclk_width_ps": min(r["deser_wclk_width_ps"] for r in values),
        "deser_wclk_width_max_ps": max(r["deser_wclk_width_max_ps"] for r in values),
        "deser_wclk_delay_ps": max(r["deser_wclk_delay_ps"] for r in values),
        "deser_wclk_delay_min_ps": min(r["deser_wclk_delay_min_ps"] for r in values),
        "deser_wclk_period_min_ps": min(r["deser_wclk_period_min_ps"] for r in values),
        "deser_wclk_period_max_ps": max(r["deser_wclk_period_max_ps"] for r in values),
        "deser_stand_in_lag_min_ps": min(r["deser_stand_in_lag_min_ps"] for r in values),
        "deser_stand_in_lag_max_ps": max(r["deser_stand_in_lag_max_ps"] for r in values),
        "deser_cpu_s": sum(r["cpu_s"] for r in values),
    }


def measure_runs(corner, run_root, cases):
    started = time.time()
    devices = device_count()
    log(f"{corner}: {devices} MOSFETs in blocks/deser.sp")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run, corner, run_root, *case) for case in cases}
        runs = {case: future.result() for case, future in futures.items()}
    figures = {"deser_devices": devices}
    figures.update(combine(runs))
    for (code, skip), result in runs.items():
        figures[f"deser_bits_wrong_c{code}_s{skip}"] = result["deser_bits_wrong"]
        figures[f"deser_cpu_s_c{code}_s{skip}"] = result["cpu_s"]
    log(f"{corner}: {len(runs)} runs, {figures['deser_cpu_s']:.0f} CPU s, "
        f"{time.time() - started:.0f} s")
    return figures


def measure_fit(corner, run_root):
    """Output timing and word clock from the one run that the model's fit takes."""
    return measure_runs(corner, run_root, [(0, 0)])


def measure(corner, run_root):
    """Every bit of every burst at codes 0 and 127 and skips 0, 1 and 2."""
    return measure_runs(corner, run_root, [(code, skip) for code in CODES for skip in SKIPS])


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Run the deser bench at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "run" / "deser"))
    parser.add_argument("--fit", action="store_true", help="only the run of the model's fit")
    args = parser.parse_args()
    result = (measure_fit if args.fit else measure)(args.corner, Path(args.dir))
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)

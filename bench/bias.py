"""Bias bench driver."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen.spice import run_deck  # noqa: E402

BENCH = ROOT / "bench"
OPERATING = ["bias_iu_ua", "bias_idd_ua", "bias_rtest_ohm", "bias_gm_r"]
START = ["bias_slow_ramp_iu_ua", "bias_fast_ramp_iu_ua", "bias_pd_before_iu_ua",
         "bias_pd_release_iu_ua", "bias_pd_after_iu_ua", "bias_wake_ns"]


def log(message):
    print(f"[bias] {message}", file=sys.stderr, flush=True)


def operating_point(corner, run_root, power_down=False):
    name = f"bias_op_{corner}" + ("_pd" if power_down else "")
    params = {"pdlevel": "{vdd}"} if power_down else {}
    return run_deck(BENCH / "bias_op.sp", Path(run_root) / name, corner, params, expect=OPERATING)


def measure(corner, run_root):
    """IU, supply current, gm R against tt, power-down and start-up at one corner."""
    figures = {}

    # Operating point
    log(f"operating point at {corner}")
    active = operating_point(corner, run_root)
    figures["bias_iu_ua"] = active["bias_iu_ua"]
    figures["bias_idd_ua"] = active["bias_idd_ua"]
    figures["bias_gm_r"] = active["bias_gm_r"]

    # Compare gm R with the typical corner
    if corner == "tt":
        typical = active
    else:
        log("operating point at tt for the gm R reference")
        typical = operating_point("tt", run_root)
    figures["bias_gm_ratio"] = active["bias_gm_r"] / typical["bias_gm_r"]

    # Power down
    log(f"power-down at {corner}")
    down = operating_point(corner, run_root, power_down=True)
    figures["bias_pd_iu_ua"] = down["bias_iu_ua"]
    figures["bias_pd_idd_ua"] = down["bias_idd_ua"]

    # Start-up from supply ramps and power-down release
    log(f"start-up transients at {corner}")
    start = run_deck(BENCH / "bias_start.sp", Path(run_root) / f"bias_start_{corner}", corner,
                     expect=START)
    figures.update({name: start[name] for name in START})

    missing = [name for name, value in figures.items() if value is None]
    if missing:
        raise RuntimeError(f"bias: no value for {', '.join(missing)}")
    return figures

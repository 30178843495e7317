"""Blocks and lane benches."""

import argparse
import importlib
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import standin, strobe_dly  # noqa: E402
from dolmen import eye, lane_io, spice  # noqa: E402

BLOCK_BENCHES = ["channel", "esd", "term", "bias", "ctle", "dqs_rx", "dqs_gate", "strobe_dly",
                 "slicer", "deser"]
UI = 500e-12


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def run_root(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "run" / f"bench_{corner}"


def measure_block(name, corner, root):
    log(f"{name} at {corner}")
    module = importlib.import_module(f"bench.{name}")
    figures = module.measure(corner, root / name)
    if not figures:
        raise RuntimeError(f"bench {name} gave no figures at {corner}")
    return figures


def lane_setup(corner, root, standins=(), known=None):
    """Codes and pad loads that the lane takes from its own short block runs.

    Figures that the caller has measured at this corner already are taken from known.
    """
    known = known or {}

    def block(name, key, at=corner):
        return known if at == corner and key in known else measure_block(name, at, root)

    term = {"term_code": 8, "term_ohm": 40.0} if "term" in standins else \
        block("term", "term_code")

    # The near-end pad takes 200 fF less the ESD's capacitance at tt, at every corner
    esd = {"esd_cap_ff": 100.0} if "esd" in standins else block("esd", "esd_cap_ff", "tt")
    cpad_near = 200e-15 - esd["esd_cap_ff"] * 1e-15
    if cpad_near <= 0:
        raise RuntimeError("the ESD's capacitance exceeds the 200 fF of pad and ESD")
    route = block("channel", "route_loss_db")
    return {"term_code": int(term["term_code"]), "cpad_near": cpad_near,
            "term_ohm": term["term_ohm"], "route_loss_db": route["route_loss_db"]}


def run_lane(corner, folder, bursts, params, standins=()):
    """One transient of the lane through the route, and its waveforms."""
    schedule = lane_io.schedule(bursts, vdd=spice.CORNERS[corner]["vdd"])
    cells = standin.cells(standins, spice.BLOCKS) if standins else None
    run = dict(params)
    run.update(tstop=f"{schedule.stop:.4g}")
    log(f"lane at {corner}: {bursts} bursts, {schedule.stop * 1e9:.0f} ns, "
        f"codes {params}" + (f", stand-ins {','.join(standins)}" if standins else ""))
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_deck(ROOT / "bench" / "lane_tb.sp", folder, corner, run, cells=cells,
                   files={"stim.spice": lane_io.stimulus_text(schedule)}, expect=["lane_tstop"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    bits = bursts * 16
    log(f"lane done in {cpu:.0f} CPU s, {cpu / bits:.2f} s per bit carried")
    waves = lane_io.read_waves(Path(folder) / "lane.dat")
    waves.cpu_seconds = cpu
    return schedule, waves


def strobe_lag(sched, waves, vdd):
    """Lag of each strobe edge at the slicers behind the start of the bit it carries.

    A burst brings 18 edges. Where the first ones after the static preamble are lost on the
    route, the edges seen are taken as the last of the 18, and the count of lost ones is
    returned too.
    """
    delay = lane_io.data_delay(sched, waves)
    lags, missing = [], 0
    for burst, edges in zip(sched.bursts, lane_io.burst_edges(sched, waves, vdd)):
        if not 16 <= len(edges) <= 18:
            raise RuntimeError(f"burst at {burst.data_start * 1e9:.1f} ns has {len(edges)} "
                               "strobe edges at the slicers, not 16 to 18")
        missing = max(missing, 18 - len(edges))
        lags.extend(edges[-16:] - (np.asarray(burst.bit_starts) + delay))
    return delay, float(np.mean(lags)), missing


def choose_delay(corner, root, setup, standins=()):
    """Short scan: delay code and slip that centre the strobe on the data eye.

    One burst through the lane at code 0 gives the strobe's lag behind the data, and the strobe
    delay bench gives the delay of every code against code 0.
    """
    sched, waves = run_lane(corner, root / "scan0", 1, dict(setup_params(setup), delay_code=0,
                                                              skip=2), standins)
    _, lag, missing = strobe_lag(sched, waves, spice.CORNERS[corner]["vdd"])
    if missing:
        log(f"the first {missing} strobe edges after the static preamble are lost at {corner}, "
            f"so the slip is at most {2 - missing}")
    if "strobe_dly" in standins:
        table = [standin.STROBE_STEP_PS * code for code in range(128)]
    else:
        log(f"strobe_dly code table at {corner}")
        table = strobe_dly.sweep(corner, root / "strobe_dly")[1]
    added = np.array(table) - table[0]

    # Pick the smallest slip that needs a non-negative added delay
    late = lag - UI / 2
    slip = int(np.clip(np.ceil(late / UI), 0, 2 - missing))
    needed = slip * UI - late
    code = int(np.argmin(np.abs(added * 1e-12 - needed)))
    if needed < 0:
        log(f"the strobe is {-needed * 1e12:.0f} ps late at the largest slip left, so code 0 "
            "samples off the eye's centre")
    log(f"scan at {corner}: strobe lags the data by {lag * 1e12:.0f} ps at code 0; slip {slip}, "
        f"{needed * 1e12:.0f} ps to add, code {code} adds {added[code]:.0f} ps")
    return {"delay_code": code, "skip": 2 - slip - missing, "slip": slip, "lag_ps": lag * 1e12,
            "added_ps": added[code], "needed_ps": needed * 1e12, "lost_edges": missing}


def setup_params(setup):
    return {"term_code": setup["term_code"], "cpad_near": f"{setup['cpad_near']:.4g}",
            "ctle_code": setup["ctle_code"]}


def lane_figures(schedule, waves, skip, vdd, vddq):
    """Bits, eye and energy of one lane run."""
    figures = {}
    check = lane_io.check_bits(schedule, waves, vdd)
    figures["errors"] = check.errors
    figures["bits_checked"] = check.bits
    for position, count in enumerate(check.errors_by_position):
        figures[f"errors_bit{position}"] = count

    instants, expected, positions = lane_io.sampling_instants(schedule, waves, skip, vdd)
    result = eye.measure_eye(waves.time, waves.diff, instants, expected, positions)
    figures["eye_height_mv"] = result.height * 1e3
    figures["eye_width_ui"] = result.width / UI
    if result.sampling_offset is None:
        log("the eye is closed, so it has no centre and no sampling offset")
    else:
        figures["scan_sample_offset_ps"] = result.sampling_offset * 1e12
    figures["eye_centre_offset_mv"] = result.centre_offset * 1e3
    for position, height in sorted(result.height_by_position.items()):
        if height is not None:
            figures[f"eye_height_bit{position}_mv"] = height * 1e3

    energy, term_power = lane_io.energy(schedule, waves, vdd, vddq)
    figures["energy_pj_per_bit"] = energy * 1e12
    figures["term_mw"] = term_power * 1e3
    return figures, result


def blocks_bench(corner):
    root = run_root(corner)
    figures = {}
    for name in BLOCK_BENCHES:
        figures.update(measure_block(name, corner, root))
    emit(figures)

    # Strobe-to-data lag at code 0, from one burst through the lane
    setup = lane_setup(corner, root, known=figures)
    setup["ctle_code"] = choose_ctle(figures, setup["route_loss_db"])
    schedule, waves = run_lane(corner, root / "lag", 1, dict(setup_params(setup), delay_code=0,
                                                             skip=2))
    delay, lag, missing = strobe_lag(schedule, waves, spice.CORNERS[corner]["vdd"])
    emit({"dq_path_delay_ps": delay * 1e12, "strobe_lag_ps": lag * 1e12,
          "strobe_lag_ui": lag / UI, "strobe_edges_lost": missing})


def choose_ctle(figures, route_loss_db):
    """CTLE code whose peaking is nearest the route's loss plus 0.5 dB of pads at 1 GHz."""
    missing = [code for code in range(16) if f"ctle_peak_code{code}_db" not in figures]
    if missing:
        raise RuntimeError(f"the CTLE bench gave no peaking for codes {missing}")
    peaks = {code: figures[f"ctle_peak_code{code}_db"] for code in range(16)}
    return min(peaks, key=lambda code: abs(peaks[code] - route_loss_db - 0.5))


def lane_bench(corner, standins=(), bursts=8, plot=None):
    root = run_root(corner)
    vdd = spice.CORNERS[corner]["vdd"]
    vddq = spice.CORNERS[corner]["vddq"]
    setup = lane_setup(corner, root, standins)
    ctle = measure_block("ctle", corner, root) if "ctle" not in standins else {}
    setup["ctle_code"] = choose_ctle(ctle, setup["route_loss_db"]) if ctle else 8
    emit({"term_code": setup["term_code"], "ctle_code": setup["ctle_code"]})

    choice = choose_delay(corner, root, setup, standins)
    emit({"delay_code": choice["delay_code"], "slip": choice["slip"],
          "strobe_lag_ps": choice["lag_ps"], "scan_added_ps": choice["added_ps"],
          "scan_needed_ps": choice["needed_ps"], "strobe_edges_lost": choice["lost_edges"]})

    params = dict(setup_params(setup), delay_code=choice["delay_code"], skip=choice["skip"])
    schedule, waves = run_lane(corner, root / "prbs", bursts, params, standins)
    figures, result = lane_figures(schedule, waves, choice["skip"], vdd, vddq)
    figures["cpu_s_per_bit"] = waves.cpu_seconds / figures["bits_checked"]
    emit(figures)
    if plot:
        lane_io.plot_eye(waves, result, schedule, plot, f"DQ lane at {corner}, schematic, "
                         f"{int(figures['bits_checked'])} bits")
        log(f"eye plot written to {plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dolmen-Read blocks and lane benches.")
    parser.add_argument("bench", choices=["blocks", "lane", "block"])
    parser.add_argument("block", nargs="?", choices=BLOCK_BENCHES, help="block, for bench block")
    parser.add_argument("--corner", default=spice.current_corner(), choices=sorted(spice.CORNERS))
    parser.add_argument("--standin", action="append", default=[],
                        help="block to replace by its behavioural stand-in (lane only)")
    parser.add_argument("--bursts", type=int, default=8)
    parser.add_argument("--plot", help="write the eye plot to this PNG (lane only)")
    args = parser.parse_args(argv)
    if args.bench == "block":
        if not args.block:
            parser.error("bench block needs a block name")
        emit(measure_block(args.block, args.corner, run_root(args.corner)))
    elif args.bench == "blocks":
        blocks_bench(args.corner)
    else:
        standins = spice.BLOCKS if args.standin == ["all"] else args.standin
        lane_bench(args.corner, standins, args.bursts, args.plot)


if __name__ == "__main__":
    main()

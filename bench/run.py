"""Blocks and lane benches."""

import argparse
import importlib
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import slicer, strobe_chain  # noqa: E402
from dolmen import bathtub, eye, lane_io, model_fit, noise, spice, train  # noqa: E402

BLOCK_BENCHES = ["channel", "esd", "term", "bias", "ctle", "dqs_rx", "dqs_gate", "strobe_dly",
                 "slicer", "deser", "strobe_chain"]
# Units of the blocks bench after the termination and the ESD, the longest chains first: the
# CTLE with the slicer aperture behind it, the deser's six runs and the 128-code sweep
BLOCKS_ORDER = ["ctle", "deser", "strobe_dly", "route_step", "route_pulse", "strobe_chain",
                "dqs_gate", "dqs_rx", "channel", "slicer", "bias", "esd", "noise"]
# Units whose figures or runs the model's fit takes, for the lane bench, longest first; a bench
# with a measure_fit runs only its fit's decks there, and dqs_rx and the slicer need every deck
# they run
FIT_ORDER = ["ctle", "deser", "dqs_gate", "strobe_chain", "route_step", "strobe_dly", "dqs_rx",
             "slicer", "route_pulse", "channel"]
UI = 500e-12
PAD_AND_ESD = 200e-15
# The lane's DQ and its strobe take equal routes, so the lane bench trains every DQ of the
# model at no skew and takes DQ 7's codes; training over 1 UI of skew is the blocks bench's
LANE_DQ = 7
WORKERS = 3
# Niceness by corner under signoff, the slow corner's chain first
CORNER_NICE = {"ss": 0, "tt": 4, "ff": 8}
# Start of the bench, for its wall time
STARTED = time.monotonic()


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def bench_cpu_seconds():
    """CPU seconds of this bench, its own and those of every run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def emit_times(name):
    """The bench's CPU and wall time, as its last figures."""
    cpu = bench_cpu_seconds()
    wall = time.monotonic() - STARTED
    log(f"{name}: {cpu:.0f} CPU s in {wall:.0f} s")
    emit({"cpu_s": cpu, "wall_s": wall})


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def run_root(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "run" / f"bench_{corner}"


def measure_block(name, corner, root, folder=None, fit_only=False):
    """Figures of one block bench; with fit_only, only the runs that the model's fit takes."""
    log(f"{name} at {corner}" + (", the runs of the fit" if fit_only else ""))
    module = importlib.import_module(f"bench.{name}")
    measure = module.measure
    if fit_only and hasattr(module, "measure_fit"):
        measure = module.measure_fit
    figures = measure(corner, root / (folder or name))
    if not figures:
        raise RuntimeError(f"bench {name} gave no figures at {corner}")
    return figures


def run_units(units, root):
    """Figures of every unit, as a dict of name to figures, in the order given.

    A unit is a name, a folder name and a function that simulates into that folder of root and
    returns figures. The units run side by side on a few threads, the first ones first. On the
    first failure the units not yet started are dropped, the running ones end, and it is raised.
    """
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = [(name, pool.submit(compute, root / folder)) for name, folder, compute in units]
        return {name: future.result() for name, future in futures}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def measure_blocks(corner, root, fit_only=False):
    """Block benches at one corner, and the route pulses that the model's fit takes.

    The termination and the ESD at tt go first, because the pulses and the strobe chain need
    the termination code and the pad's capacitance. The rest run side by side, the longest
    first, each ngspice on one thread. With fit_only (the lane bench) only the runs that the
    model's fit takes are simulated, and the strobe chain's supply and temperature runs at tt,
    which no fit takes, are the blocks bench's alone.
    """
    def block(name, at=corner):
        return lambda folder: measure_block(name, at, folder.parent, folder.name, fit_only)

    # Measure the slicers' offset and aperture at the CTLE's output common mode, which only the
    # CTLE's run gives, so both go in one unit
    def ctle_and_aperture(folder):
        figures = measure_block("ctle", corner, folder.parent, folder.name, fit_only)
        vcm = round(figures["ctle_op_cm_v"], 3)
        log(f"slicer offset and aperture at {corner}, {vcm:.3f} V from the CTLE")
        figures.update(slicer.measure_aperture(corner, root / "slicer", vcm))
        figures["slicer_aperture_cm_v"] = vcm
        return figures

    esd_folder = "esd" if corner == "tt" else "esd_tt"
    first = run_units([("term", "term", block("term")), ("esd_tt", esd_folder, block("esd", "tt"))],
                      root)
    figures = dict(first["term"])
    figures["pad_esd_cap_tt_ff"] = first["esd_tt"]["esd_cap_ff"]
    cpad_near = PAD_AND_ESD - first["esd_tt"]["esd_cap_ff"] * 1e-15
    if cpad_near <= 0:
        raise RuntimeError("the ESD's capacitance exceeds the 200 fF of pad and ESD")
    chain_params = strobe_chain.chain_params(corner, root, figures["term_code"],
                                             first["esd_tt"]["esd_cap_ff"])

    def pulse(name):
        def run(folder):
            model_fit.run_route_pulse(corner, folder, name, figures["term_code"], cpad_near)
            return {}
        return run

    def chain(folder):
        log(f"strobe_chain at {corner}")
        return strobe_chain.measure_code0(corner, folder, dict(chain_params))

    def noise_runs(folder):
        log(f"noise and strobe jitter decks at {corner}")
        return noise.run(corner, folder)

    def chain_drift(folder):
        log(f"strobe_chain drift runs at {corner}")
        return strobe_chain.measure_drift(corner, folder, workers=len(strobe_chain.DRIFT),
                                          params=dict(chain_params))

    special = {"ctle": ("ctle", ctle_and_aperture),
               "route_step": ("model_pulse/step", pulse("step")),
               "route_pulse": ("model_pulse/pulse", pulse("pulse")),
               "strobe_chain": ("strobe_chain", chain),
               "noise": ("noise", noise_runs)}
    units = [(name,) + special.get(name, (name, block(name)))
             for name in (FIT_ORDER if fit_only else BLOCKS_ORDER)]
    if corner == "tt":
        units = [unit for unit in units if unit[0] != "esd"]

    # The drift runs go last, because no fit waits for them
    if not fit_only and corner == "tt":
        units.append(("strobe_chain_drift", "strobe_chain_drift", chain_drift))
    results = run_units(units, root)
    for name, result in results.items():
        if name == "strobe_chain_drift":
            figures.update(strobe_chain.drift_shifts(
                result, results["strobe_chain"]["strobe_lag_ps"], corner))
        else:
            figures.update(result)
    if corner == "tt":
        figures.update(first["esd_tt"])
    return figures, root / "model_pulse"


def chain_folder(corner, root):
    return root / "strobe_chain" / f"strobe_chain_{corner}"


def fit_model(corner, root, figures, pulse):
    """Model parameters fitted from the block benches at this corner, as an .svh file."""
    params = model_fit.fit(corner, root, pulse, figures=figures, chain=chain_folder(corner, root))
    return model_fit.write_params(params, root / "model_params" / f"{corner}.svh",
                                  f"bench/run.py lane --corner {corner} on {spice.netlist_source()}")


def run_lane(corner, folder, bursts, params):
    """One transient of the lane through the route, and its waveforms."""
    schedule = lane_io.schedule(bursts, vdd=spice.CORNERS[corner]["vdd"])
    run = dict(params)
    run.update(tstop=f"{schedule.stop:.4g}")
    log(f"lane at {corner}: {bursts} bursts, {schedule.stop * 1e9:.0f} ns, codes {params}")
    spice.run_deck(ROOT / "bench" / "lane_tb.sp", folder, corner, run,
                   files={"stim.spice": lane_io.stimulus_text(schedule)}, expect=["lane_tstop"],
                   timeout=4800)

    # Take ngspice's own CPU time, since the model's eye builds on another thread meanwhile
    cpu = spice.LAST_RUN.cpu
    bits = bursts * 16
    log(f"lane done in {cpu:.0f} CPU s, {cpu / bits:.2f} s per bit carried")
    waves = lane_io.read_waves(Path(folder) / "lane.dat")
    waves.cpu_seconds = cpu
    return schedule, waves


def lane_figures(schedule, waves, skip, vdd, vddq):
    """Bits, eye, Vref and energy of one lane run."""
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
        # Positive where the trained instant lies after the eye's centre
        figures["sample_offset_signed_ps"] = result.sampling_offset * 1e12
        figures["sample_offset_ps"] = abs(result.sampling_offset) * 1e12
    figures["eye_centre_offset_mv"] = result.centre_offset * 1e3
    for position, height in sorted(result.height_by_position.items()):
        if height is not None:
            figures[f"eye_height_bit{position}_mv"] = height * 1e3

    # Vref pin against its source, with sixteen CTLEs on it
    vref = waves["v(vref)"]
    shift = 0.0
    for start, stop in lane_io.burst_windows(schedule):
        span = (waves.time >= start) & (waves.time <= stop)
        shift = max(shift, float(np.max(np.abs(vref[span] - 0.75 * vddq))))
    figures["vref_shift_mv"] = shift * 1e3

    energy, term_power = lane_io.energy(schedule, waves, vdd, vddq)
    figures["energy_pj_per_bit"] = energy * 1e12
    figures["term_mw"] = term_power * 1e3
    return figures, result


def blocks_bench(corner):
    root = run_root(corner)
    figures, pulse = measure_blocks(corner, root)
    emit(figures)

    # Fit the model and train all sixteen bits on it
    log(f"model fit and training at {corner}")
    result = train.blocks_model(corner, root, figures, chain=chain_folder(corner, root),
                                esd_cap_ff=figures["pad_esd_cap_tt_ff"], pulse=pulse)

    # A training that ended in a time-out has no training time
    if result["train_done"] != 1:
        log(f"training at {corner} ended in a time-out at stage "
            f"{result['train_timeout_stage']:.0f} after {result['train_word_clocks']:.0f} word "
            "clocks, so it gives no training time")
        result["train_timeout_word_clocks"] = result.pop("train_word_clocks")
    emit(result)

    # Estimate the error rate on the 8 dB route, on the training build
    svh = root / "model_params" / f"{corner}.svh"
    executable = root / "model_train" / "obj_train_tb" / "train_tb"
    emit(error_rate_8db(corner, root, svh, figures, executable))
    emit_times(f"blocks bench at {corner}")


def error_rate_8db(corner, root, svh, jitters, executable=None, plot=None):
    """Noise and jitter at the codes trained on the 8 dB route, and the model's bathtub there."""
    started = bench_cpu_seconds()
    folder = root / "model_8db"
    codes, _ = bathtub.train_8db(svh, folder, executable)
    aperture_ps = bathtub.params_value(svh, "SLICER_APERTURE_PS")
    figures = noise.estimate(corner, root / "noise", codes["ctle"], codes["delay"], aperture_ps,
                             jitters)
    view = "schematic" if spice.cell_is_schematic(
        (root / "noise" / "ctle" / "cells.spice").read_text(), "ctle") else "extracted CTLE"
    plots = [root / "bathtub.png"] + ([Path(plot)] if plot else [])
    figures.update(bathtub.estimate(
        svh, folder, codes, figures["noise_rms_mv"], figures["strobe_jitter_rms_ps"], plots,
        f"Model on the 8 dB route at {corner}, {view} noise and jitter"))
    figures["ber_cpu_s"] = bench_cpu_seconds() - started
    return figures


def ber_bench(corner, params=None, plot=None):
    """The error-rate estimate alone: the noise decks, then the model from a parameter file."""
    root = run_root(corner)
    svh = Path(params) if params else ROOT / "model" / "params" / f"{corner}.svh"
    jitters = noise.run(corner, root / "noise")
    emit(jitters)
    emit(error_rate_8db(corner, root, svh, jitters, plot=plot))
    emit_times(f"error-rate estimate at {corner}")


def lane_bench(corner, bursts=8, plot=None):
    root = run_root(corner)
    vdd = spice.CORNERS[corner]["vdd"]
    vddq = spice.CORNERS[corner]["vddq"]
    figures, pulse = measure_blocks(corner, root, fit_only=True)

    # Train on the model fitted at this corner
    svh = fit_model(corner, root, figures, pulse)
    trained = train.train(svh, root / "model_train", [0.0] * 16, name="lane_train")
    if trained["train_done"] != 1 or trained["train_timeout"] != 0:
        raise RuntimeError(f"training on the model at {corner} did not end done")
    codes = {"term_code": int(figures["term_code"]),
             "ctle_code": int(trained[f"train_ctle_code_byte{LANE_DQ // 8}"]),
             "delay_code": int(trained[f"train_delay_code_dq{LANE_DQ}"]),
             "skip": int(trained[f"train_skip_dq{LANE_DQ}"])}
    emit(dict(codes, slip=2 - codes["skip"], train_word_clocks=trained["train_word_clocks"],
              train_bits_locked=trained["train_bits_locked"]))

    # Run the model's eye on the same codes and pattern beside the transistor lane
    model_codes = {"ctle": codes["ctle_code"], "delay": codes["delay_code"], "skip": codes["skip"]}
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_run = pool.submit(train.model_eye, svh, model_codes, bursts, root / "model_eye")
        params = dict(codes, cpad_near=f"{PAD_AND_ESD - figures['pad_esd_cap_tt_ff'] * 1e-15:.4g}")
        schedule, waves = run_lane(corner, root / "prbs", bursts, params)
        modelled = model_run.result()
    lane, result = lane_figures(schedule, waves, codes["skip"], vdd, vddq)
    lane["cpu_s_per_bit"] = waves.cpu_seconds / lane["bits_checked"]

    # Compare the model's eye height with the transistors'
    lane["model_eye_height_mv"] = modelled.height * 1e3
    if lane["eye_height_mv"] <= 0:
        log("the transistor eye is closed, so the model has no height to be compared with")
    else:
        lane["model_eye_error_pct"] = (abs(modelled.height * 1e3 - lane["eye_height_mv"])
                                       / lane["eye_height_mv"] * 100)
    emit(lane)

    # Plot the eye in the run folder, and where asked
    view = "schematic" if spice.cell_is_schematic(
        (root / "prbs" / "cells.spice").read_text(), "ctle") else "extracted CTLE"
    for path in [root / "eye.png"] + ([Path(plot)] if plot else []):
        lane_io.plot_eye(waves, result, schedule, path, f"DQ lane at {corner}, {view}, "
                         f"{int(lane['bits_checked'])} bits, trained codes")
        log(f"eye plot written to {path}")
    emit_times(f"lane bench at {corner}")


def yield_to_slow_corner(corner):
    """Lower this bench's priority under signoff by its corner.

    All corners run at once, and the slow corner's sweep, fit and lane transient are the
    longest chain, so the others give way to it on a busy machine.
    """
    if os.environ.get("SIGNOFF_CORNER") and corner in CORNER_NICE:
        os.nice(CORNER_NICE[corner])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dolmen-Read blocks and lane benches.")
    parser.add_argument("bench", choices=["blocks", "lane", "block", "ber"])
    parser.add_argument("block", nargs="?", choices=BLOCK_BENCHES, help="block, for bench block")
    parser.add_argument("--corner", default=spice.current_corner(), choices=sorted(spice.CORNERS))
    parser.add_argument("--bursts", type=int, default=8)
    parser.add_argument("--plot", help="write the eye plot (lane) or the bathtub (ber) to this PNG")
    parser.add_argument("--params", help="model parameter file for bench ber (default "
                        "model/params/CORNER.svh)")
    args = parser.parse_args(argv)
    yield_to_slow_corner(args.corner)
    if args.bench == "block":
        if not args.block:
            parser.error("bench block needs a block name")
        emit(measure_block(args.block, args.corner, run_root(args.corner)))
    elif args.bench == "blocks":
        blocks_bench(args.corner)
    elif args.bench == "ber":
        ber_bench(args.corner, args.params, args.plot)
    else:
        lane_bench(args.corner, args.bursts, args.plot)


if __name__ == "__main__":
    main()

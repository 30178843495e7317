"""Training and eye runs on the model."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen import eye, lane_io, spice  # noqa: E402

UI = 500e-12
MODEL_SOURCES = ["dolmen_params", "dolmen_memory", "dolmen_route", "dolmen_ctle", "dolmen_slicer",
                 "dolmen_dqs_rx", "dolmen_dqs_gate", "dolmen_strobe_dly", "dolmen_deser",
                 "dolmen_model"]
LOGIC_SOURCES = ["dolmen_reset_sync", "dolmen_gear", "dolmen_fifo", "dolmen_gate_ctl",
                 "dolmen_port", "dolmen_prbs7", "dolmen_seq", "dolmen_regs", "dolmen_rd"]
BUILD_TIMEOUT = 1800
RUN_TIMEOUT = 900
BURSTS_CHECKED = 16
R1_GROUPS = {"early": (-0.5, range(0, 5)), "centred": (0.0, range(5, 11)), "late": (0.5, range(11, 16))}
# The model's memory needs each read a read latency ahead, so the eye run starts the lane's schedule later
EYE_OFFSET = 20e-9


def log(message):
    print(f"[train] {message}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources(top, logic_dir=None):
    """Files of a build: the model, the logic for the training top, and the top itself."""
    files = [ROOT / "model" / f"{name}.sv" for name in MODEL_SOURCES]
    if top == "train_tb":
        logic_dir = Path(logic_dir) if logic_dir else ROOT / "rtl"
        files += [logic_dir / f"{name}.sv" for name in LOGIC_SOURCES]
    files.append(ROOT / "model" / f"{top}.sv")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("sources missing: " + ", ".join(missing))
    return files


def build(params_svh, folder, top="train_tb", logic_dir=None):
    """Build a top with Verilator into folder, return the executable and the build's CPU time."""
    params_svh = Path(params_svh).resolve()
    if not params_svh.is_file():
        raise FileNotFoundError(f"{params_svh}: no parameter file")
    folder = Path(folder).resolve()
    objects = folder / f"obj_{top}"
    if objects.exists():
        shutil.rmtree(objects)
    objects.mkdir(parents=True)
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "--top-module", top, f"+define+PARAMS={params_svh}", "-Mdir", str(objects),
               "-o", top] + [str(path) for path in sources(top, logic_dir)]
    log(f"building {top} with {params_svh.name}")
    started, cpu = time.time(), children_cpu()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=BUILD_TIMEOUT)
    (folder / f"build_{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"Verilator build of {top} failed, see {folder}/build_{top}.log\n"
                           + "\n".join(result.stderr.splitlines()[-10:]))
    executable = objects / top
    seconds = children_cpu() - cpu
    log(f"built {top} in {time.time() - started:.0f} s, {seconds:.0f} CPU s")
    return executable, seconds


def run(executable, plusargs, folder, name):
    """Run a built top with its plusargs, return its printed figures, output and CPU time."""
    folder = Path(folder)
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    started = children_cpu()
    result = subprocess.run([str(executable)] + arguments, cwd=folder, capture_output=True,
                            text=True, timeout=RUN_TIMEOUT)
    cpu = children_cpu() - started
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if "%Error" in line or "Assertion failed" in line]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"model run {name} failed, see {folder}/{name}.log\n"
                           + "\n".join((errors or output.splitlines())[-10:]))
    return spice.parse_figures(result.stdout), output, cpu


def spread(low, high, count=16):
    return [low + (high - low) * i / (count - 1) for i in range(count)]


def skew_plusargs(skews, routes=None):
    args = {f"skew_dq{i}": f"{skew:.4f}" for i, skew in enumerate(skews)}
    for key, value in (routes or {}).items():
        args[key] = value
    return args


def train(params_svh, folder, skews=None, routes=None, check_bursts=BURSTS_CHECKED,
          executable=None, name="train", extra=None):
    """One training run and a free-running check, with its figures.

    Returns train_word_clocks, train_bits_locked, train_skew_ui, the word clocks of each stage,
    the codes chosen and the run's CPU seconds, as the testbench prints them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_cpu = 0.0
    if executable is None:
        executable, build_cpu = build(params_svh, folder)
    skews = spread(-0.5, 0.5) if skews is None else list(skews)
    plusargs = skew_plusargs(skews, routes)
    plusargs["check_bursts"] = check_bursts
    plusargs.update(extra or {})
    log(f"{name}: skews {min(skews):+.2f} to {max(skews):+.2f} UI")
    figures, _, cpu = run(executable, plusargs, folder, name)
    needed = ["train_done", "train_word_clocks", "train_bits_locked", "check_bits_per_dq"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise RuntimeError(f"{name}: the testbench printed no {', '.join(missing)}")
    figures["train_cpu_s"] = cpu
    if build_cpu:
        figures["train_build_cpu_s"] = build_cpu
    log(f"{name}: done {figures['train_done']:.0f}, {figures['train_word_clocks']:.0f} word "
        f"clocks, {figures['train_bits_locked']:.0f} bits locked, {cpu:.1f} CPU s")
    return figures


def failed_bits(figures):
    return [i for i in range(16) if figures.get(f"check_errors_dq{i}", 1) != 0
            or figures.get(f"check_edge_errors_dq{i}", 0) != 0]


def r1_case(params_svh, folder, executable=None):
    """Training with bits at -0.5, 0 and +0.5 UI from their strobe, bits 0 and 15 of each word checked.

    Every bit trains its own delay and slip, so the three skews share one run: DQ 0 to 4 lead
    their strobe by half a UI, DQ 5 to 10 sit on it and DQ 11 to 15 trail it by half a UI.
    """
    skews = [0.0] * 16
    for skew, bits in R1_GROUPS.values():
        for bit in bits:
            skews[bit] = skew
    result = train(params_svh, folder, skews, executable=executable, name="r1")
    figures = {"r1_done": result["train_done"], "r1_bits_locked": result["train_bits_locked"],
               "r1_edge_words": result["check_edge_words"]}
    for label, (skew, bits) in R1_GROUPS.items():
        edge = sum(result[f"check_edge_errors_dq{bit}"] for bit in bits)
        locked = sum(result[f"check_errors_dq{bit}"] == 0 for bit in bits)
        figures[f"r1_{label}_bits_locked"] = float(locked)
        figures[f"r1_{label}_edge_errors"] = edge
        log(f"R1 at {skew:+.1f} UI: {locked} of {len(bits)} bits clean, {edge:.0f} errors on bits 0 and 15")
    return figures


def c5_case(params_svh, folder, executable=None):
    """Training with every bit 0 to 1 UI ahead of its strobe; the bits that fail are listed."""
    skews = spread(0.0, -1.0)
    result = train(params_svh, folder, skews, executable=executable, name="c5")
    failing = failed_bits(result)
    figures = {"c5_done": result["train_done"], "c5_bits_locked": result["train_bits_locked"],
               "c5_word_clocks": result["train_word_clocks"], "c5_failing_bits": len(failing)}
    for i in range(16):
        figures[f"c5_skip_dq{i}"] = result[f"train_skip_dq{i}"]
        figures[f"c5_delay_code_dq{i}"] = result[f"train_delay_code_dq{i}"]
    if failing:
        log("C5: bits that fail after training: " + ", ".join(
            f"DQ {i} ({skews[i]:+.2f} UI)" for i in failing))
    else:
        log("C5: every bit trained and checked clean")
    return figures


# Eye mode

def corner_of(params_svh):
    """The corner that a parameter file was fitted at."""
    match = re.search(r'CORNER\s*=\s*"(\w+)"', Path(params_svh).read_text())
    if not match or match.group(1) not in spice.CORNERS:
        raise ValueError(f"{params_svh}: no known corner")
    return match.group(1)


def eye_plusargs(codes, bursts, folder, vdd):
    schedule = lane_io.schedule(bursts, vdd=vdd)

    # Every burst of a seamless run carries its run's arm
    runs = lane_io.groups(schedule)
    if len(runs) != len(schedule.arm):
        raise ValueError(f"{len(runs)} seamless runs against {len(schedule.arm)} arm windows")
    lines = [f"{(burst.data_start + EYE_OFFSET) * 1e12:.3f} {(arm[0] + EYE_OFFSET) * 1e12:.3f} "
             f"{(arm[1] + EYE_OFFSET) * 1e12:.3f} " + "".join(str(int(bit)) for bit in burst.bits)
             for run, arm in zip(runs, schedule.arm) for burst in run]
    (Path(folder) / "eye_reads.txt").write_text("\n".join(lines) + "\n")
    return schedule, {
        "reads": "eye_reads.txt", "count": len(lines), "ctle": int(codes["ctle"]),
        "dly": int(codes["delay"]), "skip": int(codes["skip"]),
        "stop": f"{(schedule.stop + EYE_OFFSET) * 1e12:.0f}",
    }


def clock_waves(edges, time_axis, vdd, ramp=1e-12):
    """ck and ckb as logic waveforms on the slicer input's time axis, from their edge times."""
    columns = {}
    for channel, name in enumerate(("ck", "ckb")):
        mine = edges[edges[:, 1] == channel]
        times, levels = [time_axis[0]], [vdd * (1 - mine[0, 2]) if len(mine) else 0.0]
        for when, _, value in mine:
            times += [when - ramp / 2, when + ramp / 2]
            levels += [vdd * (1 - value), vdd * value]
        times.append(time_axis[-1])
        levels.append(levels[-1])
        columns[name] = (np.array(times), np.array(levels))
    grid = np.unique(np.concatenate([time_axis] + [times for times, _ in columns.values()]))
    return grid, {name: np.interp(grid, times, levels) for name, (times, levels) in columns.items()}


def model_eye(params_svh, codes, bursts, folder, executable=None):
    """Eye of the model at the slicer input of one DQ at given codes, on the lane's bursts.

    codes holds ctle, delay and skip. The model writes the slicer-input waveform and the ck and
    ckb edges, and the lane's own sampling instants and eye measure fold them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner_of(params_svh)]["vdd"]
    if executable is None:
        executable, _ = build(params_svh, folder, top="eye_tb")
    schedule, plusargs = eye_plusargs(codes, bursts, folder, vdd)
    _, _, cpu = run(executable, plusargs, folder, "eye")
    _, table = eye_columns(folder / "eye_wave.txt", 2)
    time_axis, voltage = table[:, 0] * 1e-12 - EYE_OFFSET, table[:, 1]
    _, edges = eye_columns(folder / "eye_edges.txt", 3)
    edges[:, 0] = edges[:, 0] * 1e-12 - EYE_OFFSET
    grid, clocks = clock_waves(edges, time_axis, vdd)
    waves = lane_io.Waves(time=grid, columns=dict(clocks, slicer_in=np.interp(grid, time_axis, voltage)))
    instants, expected, positions = lane_io.sampling_instants(schedule, waves, int(codes["skip"]), vdd)
    result = eye.measure_eye(time_axis, voltage, instants, expected, positions)
    log(f"model eye at codes {codes}: height {result.height * 1e3:.1f} mV, width "
        f"{result.width / UI:.2f} UI, {cpu:.1f} CPU s")
    return result


def lag_check(params_svh, folder, ctle_code, executable=None):
    """The model's strobe lag at code 0 on one burst, measured on its own waveforms.

    The lag is the mean time of the data edges' ck and ckb rises less the start of the bit at
    the slicer input (the open eye's centre less half a UI), as the lane's lag run takes it.
    Every line of the model carries one UI more, which cancels in the lag.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner_of(params_svh)]["vdd"]
    if executable is None:
        executable, _ = build(params_svh, folder, top="eye_tb")
    schedule, plusargs = eye_plusargs({"ctle": ctle_code, "delay": 0, "skip": 2}, 1, folder, vdd)
    run(executable, plusargs, folder, "lag")
    _, table = eye_columns(folder / "eye_wave.txt", 2)
    time_axis, voltage = table[:, 0] * 1e-12 - EYE_OFFSET, table[:, 1]
    _, edges = eye_columns(folder / "eye_edges.txt", 3)
    rises = np.sort(edges[edges[:, 2] > 0.5, 0]) * 1e-12 - EYE_OFFSET
    burst = schedule.bursts[0]
    rises = rises[(rises > burst.edges[0]) & (rises < burst.edges[-1] + 8e-9)]
    if len(rises) < 16:
        raise ValueError(f"the model passes {len(rises)} strobe edges in the burst, under 16")
    signs = 2 * burst.bits.astype(float) - 1
    trials = np.arange(0.0, 3e-9, 1e-12)
    margins = np.array([np.min(signs * np.interp(burst.bit_starts + d + UI / 2, time_axis, voltage))
                        for d in trials])
    open_trials = trials[margins > 0]
    if open_trials.size == 0:
        raise ValueError("the model's eye on the lag burst is closed")
    runs = np.split(open_trials, np.nonzero(np.diff(open_trials) > 1.5e-12)[0] + 1)
    longest = max(runs, key=len)
    delay = (longest[0] + longest[-1]) / 2
    lag = float(np.mean(rises[-16:] - burst.edges[-16:]) - delay)
    log(f"model lag at code 0: {lag * 1e12:.1f} ps, {len(rises)} edges")
    return {"model_strobe_lag_ps": lag * 1e12, "model_strobe_edges": float(len(rises))}


def r6_case(params_svh, folder, executable=None):
    """A delay code moved in the middle of a burst must stop the model with its assertion."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner_of(params_svh)]["vdd"]
    if executable is None:
        executable, _ = build(params_svh, folder, top="eye_tb")
    schedule, plusargs = eye_plusargs({"ctle": 8, "delay": 0, "skip": 2}, 1, folder, vdd)
    plusargs["move_codes_at"] = f"{(schedule.bursts[0].data_start + 4e-9 + EYE_OFFSET) * 1e12:.0f}"
    try:
        run(executable, plusargs, folder, "r6")
    except RuntimeError as error:
        if "changed while its gate is open" in str(error):
            log("R6: the model refused a delay code moved inside a burst")
            return {"r6_code_change_caught": 1.0}
        raise
    log("R6: a delay code moved inside a burst went unseen")
    return {"r6_code_change_caught": 0.0}


def eye_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {count}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return None, np.array(rows)


def blocks_model(corner, root, figures, chain=None, esd_cap_ff=None, pulse=None):
    """Fit the model from a blocks run at one corner, then train on it.

    figures are the block benches' figures at this corner (the ESD's capacitance at tt may be
    given apart), root the blocks run folder, chain the strobe chain bench's run folder where it
    ran, and pulse the route pulse folder where it ran already. Returns the fit's and the
    training's figures.
    """
    from dolmen import model_fit

    root = Path(root)
    cap = figures.get("esd_cap_ff") if esd_cap_ff is None else esd_cap_ff
    if cap is None:
        raise KeyError("the ESD's capacitance at tt is needed for the pad")
    if pulse is None:
        pulse = model_fit.run_route_pulses(corner, root / "model_pulse", figures["term_code"],
                                           200e-15 - cap * 1e-15)
    params = model_fit.fit(corner, root, pulse, figures=figures, chain=chain)
    svh = model_fit.write_params(params, root / "model_params" / f"{corner}.svh",
                                 f"make params CORNER={corner}, from bench/run.py blocks --corner "
                                 f"{corner} on {spice.netlist_source()}")
    folder = root / "model_train"
    executable, build_cpu = build(svh, folder)
    result = {"model_build_cpu_s": build_cpu, "model_dq_trim_ps": params["dq_trim_ps"],
              "model_strobe_insertion_ps": params["strobe_insertion_ps"],
              "model_ctle_input_limit_v": params["ctle_input_limit_v"]}
    if chain is not None:
        result.update(model_chain_eye_mv=params["model_chain_eye_mv"],
                      chain_eye_mv=params["chain_eye_mv"])
    result.update(train(svh, folder, executable=executable))
    result.update(r1_case(svh, folder, executable))
    if corner.startswith("ss"):
        result.update(c5_case(svh, folder, executable))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the model at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", help="parameter file (default model/params/CORNER.svh)")
    parser.add_argument("--dir", help="build and run folder")
    parser.add_argument("--case", choices=["spread", "r1", "c5", "all"], default="spread")
    parser.add_argument("--lag-code", type=int, help="also measure the model's lag at code 0 "
                        "with this CTLE code, as the strobe chain bench runs it")
    args = parser.parse_args(argv)
    params = Path(args.params or ROOT / "model" / "params" / f"{args.corner}.svh")
    folder = Path(args.dir or ROOT / "build" / "run" / f"model_train_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    executable, build_cpu = build(params, folder)
    figures = {"train_build_cpu_s": build_cpu}
    if args.case in ("spread", "all"):
        figures.update(train(params, folder, executable=executable))
    if args.case in ("r1", "all"):
        figures.update(r1_case(params, folder, executable))
    if args.case in ("c5", "all"):
        figures.update(c5_case(params, folder, executable))
    if args.lag_code is not None:
        figures.update(lag_check(params, folder, args.lag_code))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()

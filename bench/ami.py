"""AMI model against the CTLE's step response."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dolmen import spice  # noqa: E402

BENCH = Path(__file__).resolve().parent
AMI = ROOT / "ami"
CODES = range(16)
CORNERS = ("tt", "ss", "ff")
UI = 500e-12
SAMPLES_PER_UI = 32
SAMPLE_INTERVAL = UI / SAMPLES_PER_UI
# Input step, the start of its edge in bench/ami_step.sp, and the span judged after it
STEP_V = 0.1
EDGE_START = 1e-9
WINDOW = 3e-9
# Quiet input ahead of the run, for the shelf's pole to settle from rest in the model
LEAD_IN = 200e-9
# AMI_Init's step may differ from AMI_GetWave's by the input limit's compression alone
INIT_TOLERANCE_PCT = 1.0
RUNS_AT_ONCE = 2
WAVE_COLUMNS = ("time", "vd_in", "vd_out")
# The CTLE's bias and its two slicers, from their schematics wherever the netlist lacks them
NEIGHBOURS = ("bias", "slicer")


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] ami: {message}", file=sys.stderr, flush=True)


def load_wave(path):
    """Time, input and output of one step run, as ngspice's wrdata wrote them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no step waveform {path}")
    lines = path.read_text().splitlines()
    # A case file opens on a comment naming its generator; wrdata itself writes none
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines or tuple(lines[0].split()) != WAVE_COLUMNS:
        raise BenchError(f"{path}: header is not {' '.join(WAVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != len(WAVE_COLUMNS):
            raise BenchError(f"{path}:{number}: {len(values)} columns, not {len(WAVE_COLUMNS)}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def sample(time_s, values, interval, stop):
    """Values at every multiple of interval from 0 to stop, interpolated between points."""
    if time_s[0] > 0 or time_s[-1] < stop:
        raise BenchError(f"waveform covers {time_s[0]:.3g} to {time_s[-1]:.3g} s, not 0 to {stop:.3g} s")
    instants = np.arange(int(math.floor(stop / interval + 1e-9)) + 1) * interval
    return instants, np.interp(instants, time_s, values)


def step_error_pct(instants, model_step, reference_step, settled, start, stop):
    """Largest difference of two steps between start and stop, over the reference's settled value."""
    model_step = np.asarray(model_step, dtype=float)
    reference_step = np.asarray(reference_step, dtype=float)
    if model_step.shape != reference_step.shape or model_step.shape != np.shape(instants):
        raise BenchError("steps of different lengths")
    if not (np.all(np.isfinite(model_step)) and np.all(np.isfinite(reference_step))):
        raise BenchError("a step holds a value that is not finite")
    if not math.isfinite(settled) or settled == 0:
        raise BenchError(f"settled value {settled} cannot scale the error")
    inside = (np.asarray(instants) >= start) & (np.asarray(instants) <= stop)
    if not inside.any():
        raise BenchError(f"no sample between {start:.3g} and {stop:.3g} s")
    return float(np.max(np.abs(model_step[inside] - reference_step[inside])) / abs(settled) * 100)


def worst(errors):
    """Code and value of the largest error in a code-to-error mapping."""
    if not errors:
        raise BenchError("no errors to compare")
    code = max(errors, key=lambda key: errors[key])
    return code, errors[code]


def build(folder):
    """Compile the model from source into the run folder."""
    library = Path(folder) / "dolmen_ctle.so"
    command = ["make", "-B", "-C", str(AMI), f"OUTPUT={library.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"build of the AMI model failed, see {Path(folder) / 'build.log'}")
    return library


def check_header():
    """Refuse a coefficient header that the model's parameter files no longer give."""
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "ami_params.py"), "--check"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("ami/dolmen_ctle_params.h is out of date: " + result.stderr.strip())


def configurator():
    """The parameter file, parsed by pyibis-ami, with no error or warning."""
    from pyibisami.ami.parser import AMIParamConfigurator

    parsed = AMIParamConfigurator((AMI / "dolmen_ctle.ami").read_text())
    if parsed.ami_parsing_errors:
        raise BenchError("dolmen_ctle.ami: " + "; ".join(parsed.ami_parsing_errors))
    return parsed


def convolve(response, wave):
    """The first len(wave) samples of response convolved with wave, through the FFT."""
    length = len(response) + len(wave) - 1
    size = 1 << (length - 1).bit_length()
    full = np.fft.irfft(np.fft.rfft(response, size) * np.fft.rfft(wave, size), size)
    return full[:len(wave)]


def model_steps(library, parsed, corner, code, input_wave):
    """GetWave's and Init's responses to the same input, each as a change from its first value."""
    from pyibisami.ami.model import AMIModel

    parsed.set_param_val(["Model_Specific", "corner"], corner)
    parsed.set_param_val(["Model_Specific", "ctle_code"], code)
    impulse = np.zeros(len(input_wave))
    impulse[0] = 1.0 / SAMPLE_INTERVAL
    initializer = parsed.get_init(UI, SAMPLE_INTERVAL, impulse, ami_params=parsed.input_ami_params)
    model = AMIModel(str(library))
    model.initialize(initializer)
    if model.ami_params_out.find(f"(ctle_code {code})") < 0:
        raise BenchError(f"AMI_Init did not take code {code}: {model.msg!r}")

    # Settle the model on the quiet input, then run the step
    lead = np.full(int(round(LEAD_IN / SAMPLE_INTERVAL)), input_wave[0])
    output, _, _ = model.getWave(np.concatenate([lead, input_wave]), bits_per_call=SAMPLES_PER_UI * 8)
    output = np.asarray(output[len(lead):])
    if len(output) != len(input_wave) or not np.all(np.isfinite(output)):
        raise BenchError(f"AMI_GetWave returned {len(output)} samples for {len(input_wave)}")
    getwave = output - output[0]

    response = np.asarray(model.initOut) * SAMPLE_INTERVAL
    init = convolve(response, np.asarray(input_wave) - input_wave[0])
    return getwave, init


def cells_text():
    """The netlist of the run, with the schematics of the CTLE's neighbours that it lacks."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return None
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+ctle\b", text, re.M | re.I):
        raise BenchError(f"{netlist} holds no ctle")
    for cell in NEIGHBOURS:
        if not re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I):
            text += "\n" + (ROOT / "blocks" / f"{cell}.sp").read_text()
    return text


def simulate(corner, folder, code, cells):
    params = {"code": code, "step": STEP_V}
    figures = spice.run_deck(BENCH / "ami_step.sp", folder, corner, params=params, cells=cells,
                             expect=["ami_in_before_v", "ami_out_before_v", "ami_in_settled_v",
                                     "ami_out_settled_v"])
    return figures, load_wave(Path(folder) / "ami_step")


def measure(corner, run_root):
    if corner not in CORNERS:
        raise BenchError(f"the AMI model holds tt, ss and ff, not {corner}")
    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)

    # Build the model and read its parameter file
    check_header()
    library = build(run_root)
    parsed = configurator()
    log(f"built {library}")

    # Simulate the step at every code, two runs at once, and stop at the first failure
    cells = cells_text()
    log(f"step runs of 16 codes at {corner} on {spice.netlist_source()}")
    pool = ThreadPoolExecutor(max_workers=RUNS_AT_ONCE)
    try:
        futures = {code: pool.submit(simulate, corner, run_root / f"ami_step_code{code}", code, cells)
                   for code in CODES}
        runs = {code: future.result() for code, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # Compare the model with each code's transistor step
    figures, errors = {}, {}
    for code in CODES:
        printed, (time_s, vd_in, vd_out) = runs[code]
        stop = time_s[-1]
        instants, input_wave = sample(time_s, vd_in, SAMPLE_INTERVAL, stop)
        _, output_wave = sample(time_s, vd_out, SAMPLE_INTERVAL, stop)
        reference = output_wave - printed["ami_out_before_v"]
        settled = printed["ami_out_settled_v"] - printed["ami_out_before_v"]
        swing = printed["ami_in_settled_v"] - printed["ami_in_before_v"]
        if abs(swing - STEP_V) > 0.02 * STEP_V:
            raise BenchError(f"code {code}: the pins saw a step of {swing * 1e3:.1f} mV, "
                             f"not {STEP_V * 1e3:.0f} mV")
        getwave, init = model_steps(library, parsed, corner, code, input_wave)

        error = step_error_pct(instants, getwave, reference, settled, EDGE_START, EDGE_START + WINDOW)
        init_error = step_error_pct(instants, init, getwave, settled, 0.0, stop)
        final = (getwave[-1] - settled) / settled * 100
        if init_error > INIT_TOLERANCE_PCT:
            raise BenchError(f"code {code}: AMI_Init's step differs from AMI_GetWave's by "
                             f"{init_error:.2f} % of the settled value")
        errors[code] = error
        figures[f"step_error_code{code}_pct"] = error
        figures[f"settled_error_code{code}_pct"] = final
        figures[f"init_getwave_code{code}_pct"] = init_error
        log(f"code {code:2d}: step error {error:5.2f} %, settled {settled * 1e3:6.2f} mV for "
            f"{swing * 1e3:.1f} mV in ({final:+.2f} % in the model), Init against GetWave "
            f"{init_error:.3f} %")

    code, figures["step_error_pct"] = worst(errors)
    log(f"worst step error {figures['step_error_pct']:.2f} % at code {code}, from the input edge "
        f"to {WINDOW * 1e9:.0f} ns after it, at {corner}")
    return figures


def main(argv=None):
    started = time.monotonic()
    parser = argparse.ArgumentParser(description="Compare the AMI model with the CTLE's step.")
    parser.add_argument("--corner", default=spice.current_corner())
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR or build/run/ami_CORNER)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"ami_{args.corner}"
    try:
        figures = measure(args.corner, folder)
    except (BenchError, spice.SpiceError, OSError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    # Report the bench's CPU, its own and its runs', and its time
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    figures["wall_s"] = time.monotonic() - started
    log(f"ami bench at {args.corner}: {figures['cpu_s']:.0f} CPU s in {figures['wall_s']:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

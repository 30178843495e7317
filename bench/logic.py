"""Logic bench."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
MODEL = ROOT / "model"
DEFAULT_PARAMS = "model/params/tt.svh"

# Skews spread over 1 UI, from 0.5 UI ahead of the strobe to 0.5 UI behind it
SKEWS = [f"+skew_dq{i}={-0.5 + i / 15:.4f}" for i in range(16)]

# Model runs: plusargs and the cases each must print. Training takes reads 0 to 23 for the gate
# sweep (a pair per arm step) and 24 to 27 to confirm it, so read 25 follows a good burst and read
# 36 lies in the CTLE scan.
RUNS = {
    "c1": (SKEWS, ["C1"]),
    "good": (SKEWS, ["good", "R4", "S2", "C4", "C1_steps"]),
    "c2": (SKEWS + ["+miss_bursts1=1000000000"], ["C2"]),
    "c3_dq": (SKEWS + ["+route_dq3=25"], ["C3_dq"]),
    "c3_all": (SKEWS + ["+route=25"], ["C3_all"]),
    "no_preamble": (SKEWS + ["+no_preamble0=25", "+no_preamble1=25"], ["no_preamble"]),
    "no_preamble_byte": (SKEWS + ["+no_preamble1=25"], ["no_preamble_byte"]),
    "all_dq25": (SKEWS + [f"+route_dq{i}=25" for i in range(16)], ["cannot_succeed_dq"]),
    "no_dqs": (SKEWS + ["+miss_bursts0=ffffffffffffffff", "+miss_bursts1=ffffffffffffffff"],
               ["cannot_succeed_dqs"]),
}
UNIT_CASES = ["S1", "S4", "overflow"]
CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)(.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(Exception):
    pass


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def command(args, cwd, logfile, timeout):
    started = time.time()
    with open(logfile, "w") as out:
        result = subprocess.run([str(a) for a in args], cwd=cwd, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = Path(logfile).read_text(errors="replace")
    return result.returncode, text, time.time() - started


def build_verilator(folder, top, sources, defines, name):
    log(f"building {name} with Verilator")
    args = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint",
            "-Wno-style", "--top-module", top, "-Mdir", folder / f"obj_{name}", "-o", name,
            f"-I{ROOT}"] + [f"+define+{d}" for d in defines] + sources
    code, text, seconds = command(args, ROOT, folder / f"{name}_build.log", 1800)
    if code != 0:
        raise BenchError(f"Verilator build of {name} failed (exit {code}), see "
                         f"{folder / (name + '_build.log')}:\n{text[-2000:]}")
    log(f"built {name} in {seconds:.0f} s")
    return folder / f"obj_{name}" / name


def parse(text, expected, label):
    """Return (cases, figures); a run without its closing count or a case is a failure."""
    cases = {}
    figures = {}
    for line in text.splitlines():
        found = CASE_LINE.match(line)
        if found:
            cases[found.group(1)] = (found.group(2) == "PASS", found.group(3).strip())
            continue
        found = FIGURE_LINE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    if "case_failures" not in figures:
        raise BenchError(f"{label} ended without its case count")
    for name in expected:
        if name not in cases:
            raise BenchError(f"{label} printed no verdict for case {name}")
    return cases, figures


def run_model_case(binary, folder, name, plusargs):
    log(f"case run {name}")
    code, text, seconds = command([binary, f"+case={name}"] + plusargs, ROOT,
                                  folder / f"run_{name}.log", 900)
    log(f"case run {name} took {seconds:.0f} s")
    if code != 0:
        raise BenchError(f"case run {name} failed (exit {code}):\n{text[-2000:]}")
    return name, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=DEFAULT_PARAMS,
                        help="model parameter file, relative to the project's root")
    parser.add_argument("--dir", default=None, help="build folder (default build/logic)")
    options = parser.parse_args()

    folder = Path(options.dir) if options.dir else (
        Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR")
        else ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / options.params).is_file():
        raise BenchError(f"no model parameter file {options.params}")
    model_sources = [MODEL / "dolmen_params.sv"] + sorted(
        p for p in MODEL.glob("*.sv") if p.name != "dolmen_params.sv" and not p.name.endswith("_tb.sv"))

    # Build
    bench = build_verilator(folder, "logic_tb", model_sources + RTL + [TESTS / "logic_tb.sv"],
                            [f"PARAMS={options.params}"], "logic_bench")
    unit = build_verilator(folder, "fifo_tb", RTL + [TESTS / "fifo_tb.sv"], [], "fifo_bench")
    log("building the reset test with Icarus")
    code, text, _ = command(["iverilog", "-g2012", "-o", folder / "reset_tb.vvp", "-s",
                             "reset_tb"] + RTL + [TESTS / "reset_tb.sv"], ROOT,
                            folder / "reset_build.log", 600)
    if code != 0:
        raise BenchError(f"Icarus build of the reset test failed (exit {code}):\n{text[-2000:]}")

    cases = {}
    figures = {}

    # Gear and FIFO cases
    log("running the gear and FIFO cases")
    code, text, _ = command([unit], ROOT, folder / "run_fifo.log", 600)
    if code != 0:
        raise BenchError(f"gear and FIFO bench failed (exit {code}):\n{text[-2000:]}")
    found, _ = parse(text, UNIT_CASES, "gear and FIFO bench")
    cases.update(found)
    for name, (passed, detail) in found.items():
        log(f"{name}: {'PASS' if passed else 'FAIL'} {detail}")

    # Cases around the model, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_model_case, bench, folder, name, plusargs)
                for name, (plusargs, _) in RUNS.items()]
        outputs = dict(job.result() for job in jobs)
    for name, (_, expected) in RUNS.items():
        found, numbers = parse(outputs[name], expected, f"case run {name}")
        cases.update(found)
        figures.update({k: v for k, v in numbers.items() if k != "case_failures"})
        for case, (passed, detail) in found.items():
            log(f"{case}: {'PASS' if passed else 'FAIL'} {detail}")

    # Reset test
    log("running the reset test in Icarus")
    code, text, _ = command(["vvp", "-n", folder / "reset_tb.vvp"], ROOT,
                            folder / "run_reset.log", 600)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if not found:
        raise BenchError(f"reset test printed no count (exit {code}):\n{text[-2000:]}")
    unknown = int(found.group(1))
    if (code != 0) != (unknown != 0):
        raise BenchError(f"reset test exit {code} disagrees with {unknown} unknown outputs")
    log(f"reset test: {unknown} unknown output bits")

    # Figures
    for name in ("no_preamble_timeout", "byte_no_preamble_timeout", "all25_timeout", "dq25_timeout", "all25_timeout_stage",
                 "dq25_timeout_stage", "wc_gate", "wc_ctle", "wc_deskew", "train_word_clocks",
                 "check_errors", "check_bits"):
        if name not in figures:
            raise BenchError(f"no figure {name} from the case runs")
    failed = sorted(name for name, (passed, _) in cases.items() if not passed)
    result = {
        "failures": len(failed),
        "cases": len(cases),
        "reset_unknown_outputs": unknown,
        "no_preamble_timeout": int(figures["no_preamble_timeout"]
                                   and figures["byte_no_preamble_timeout"]),
        "route25_timeout": int(figures["all25_timeout"] and figures["dq25_timeout"]),
        "route25_dq_timeout_stage": int(figures["dq25_timeout_stage"]),
        "route25_all_timeout_stage": int(figures["all25_timeout_stage"]),
        "wc_gate": int(figures["wc_gate"]),
        "wc_ctle": int(figures["wc_ctle"]),
        "wc_deskew": int(figures["wc_deskew"]),
        "train_word_clocks": int(figures["train_word_clocks"]),
        "check_bits": int(figures["check_bits"]),
        "check_errors": int(figures["check_errors"]),
    }
    if failed:
        log("failed cases: " + ", ".join(failed))

    # Count this bench's CPU, its own and that of every build and run it waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = round(own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime, 1)
    for name, value in result.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        log(f"logic bench failed: {error}")
        sys.exit(1)

"""Flow bench."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "dolmen_rd"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "FILL_CELLS", "TAP_CELL_NAME")

# Slacks above this mean that no path was timed
UNTIMED_NS = 1e3

SLACK_LINE = re.compile(r"^(setup|hold|input_setup|input_hold)_slack_ns (\S+)$", re.M)
COUNT_LINE = re.compile(r"^(cells|flops) (\S+)$", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ENTRY = re.compile(r"^\s*violation type:", re.M)
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)$", re.M)
SKEW_LINE = re.compile(r"^control_skew_ns (\S+)$", re.M)
STEP_TIME = re.compile(r"^Elapsed time: ((?:\d+:)?\d+:\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", re.M)
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+\S+\s+cells$", re.M)
STAT_CELL = re.compile(r"^\s*(\d+)\s+\S+\s+(\w+__\w+)$", re.M)
FLOP_MASTER = re.compile(r"__\w*df\w*_\d+$")


class FlowError(Exception):
    pass


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_variables(text):
    """Return the flow's printed settings that the bench reads, each as its list of words."""
    found = dict(re.findall(r"^(\w+): ?(.*)$", text, re.M))
    missing = [name for name in VARIABLES if name not in found]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    return {name: found[name].split() for name in VARIABLES}


def parse_libraries(text):
    """Return each corner's one Liberty file from the flow's printed settings."""
    found = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: ?(.*)$", text, re.M))
    libraries = {}
    for corner in CORNERS:
        files = found.get(corner.upper(), "").split()
        if len(files) != 1:
            raise FlowError(f"the flow gives {len(files)} Liberty files at the {corner} corner")
        libraries[corner] = files[0]
    return libraries


def parse_step_time(text):
    """Return (wall, CPU) in seconds from one step's log."""
    found = STEP_TIME.findall(text)
    if len(found) != 1:
        raise FlowError(f"step log gives {len(found)} elapsed times, not one")
    elapsed, user, system = found[0]
    wall = 0.0
    for part in elapsed.split(":"):
        wall = 60 * wall + float(part)
    return wall, float(user) + float(system)


def parse_synth_stat(text):
    """Return (cells, flops) from the synthesis statistics, whose cell list must add up."""
    totals = STAT_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"synthesis statistics give {len(totals)} cell totals, not one")
    cells = int(totals[0])
    listed = [(int(count), master) for count, master in STAT_CELL.findall(text)]
    if sum(count for count, _ in listed) != cells:
        raise FlowError(f"synthesis statistics list {sum(c for c, _ in listed)} cells "
                        f"against a total of {cells}")
    flops = sum(count for count, master in listed if FLOP_MASTER.search(master))
    return cells, flops


def parse_slacks(text):
    """Return (setup, hold) in ns from one corner's timing report."""
    found = parse_slack_lines(text)
    return found["setup"], found["hold"]


def parse_input_slacks(text):
    """Return (setup, hold) in ns on the paths from the deser's inputs."""
    found = parse_slack_lines(text)
    return found["input_setup"], found["input_hold"]


def parse_slack_lines(text):
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"two {kind} slacks in one timing report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack '{value}'") from None
    for kind in ("setup", "hold", "input_setup", "input_hold"):
        if kind not in found:
            raise FlowError(f"timing report gives no {kind} slack")
        if not abs(found[kind]) < UNTIMED_NS:
            raise FlowError(f"{kind} slack {found[kind]} ns: no path was timed")
    return found


def parse_control_skew(text):
    """Return how far in ns the latest gate or delay code settles behind the earliest arm."""
    found = SKEW_LINE.findall(text)
    if len(found) != 1:
        raise FlowError(f"timing report gives {len(found)} control skews, not one")
    try:
        skew = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable control skew '{found[0]}'") from None
    if not abs(skew) < UNTIMED_NS:
        raise FlowError(f"control skew {skew} ns: no path was timed")
    return skew


def parse_counts(text):
    """Return (cells, flops) of the final layout, fill and tap cells left out."""
    found = {}
    for kind, value in COUNT_LINE.findall(text):
        if kind in found or not value.isdigit():
            raise FlowError(f"timing report gives more than one {kind} count, or no number")
        found[kind] = int(value)
    for kind in ("cells", "flops"):
        if kind not in found:
            raise FlowError(f"timing report gives no {kind} count")
    if found["cells"] == 0 or found["flops"] > found["cells"]:
        raise FlowError(f"timing report counts {found['cells']} cells, {found['flops']} flops")
    return found["cells"], found["flops"]


def worst_slacks(by_corner):
    """Return the worst (setup, hold) over the corners, each of which must be there."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no timing at corner {', '.join(missing)}")
    return (min(by_corner[c][0] for c in CORNERS), min(by_corner[c][1] for c in CORNERS))


def parse_route_violations(log_text, report_text):
    """Return the detailed router's last count, checked against its violation report."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("detailed routing log gives no violation count")
    count = int(counts[-1])
    entries = len(ROUTE_ENTRY.findall(report_text))
    if entries != count:
        raise FlowError(f"detailed router counts {count} violations, its report lists {entries}")
    return count


def parse_antenna_violations(text):
    """Return the nets that break the antenna rule, from one corner's timing report."""
    counts = ANTENNA_LINE.findall(text)
    if len(counts) != 1 or not counts[0].isdigit():
        raise FlowError(f"timing report gives {len(counts)} antenna counts, not one number")
    return int(counts[0])


def parse_klayout_violations(text):
    """Return the number of items in a KLayout DRC report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC report: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError("KLayout DRC report has no rule categories")
    items = database.find("items")
    if items is None:
        raise FlowError("KLayout DRC report has no item list")
    return len(items.findall("item"))


def run(args, logfile, cwd=ROOT, env=None):
    started = time.time()
    with open(logfile, "w") as out:
        code = subprocess.run([str(a) for a in args], cwd=cwd, stdout=out,
                              stderr=subprocess.STDOUT, env=env).returncode
    return code, time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None,
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args()
    started = time.time()
    folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    # Start from an empty run, so that make rebuilds every step
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Read the corners' Liberty and the cells to leave out of the counts
    code, _ = run([FLOW / "run.sh", folder] + [f"print-{name}" for name in VARIABLES],
                  folder / "variables.log")
    if code != 0:
        raise FlowError(f"flow printed no settings (exit {code}), see {folder / 'variables.log'}")
    text = read(folder / "variables.log")
    variables = parse_variables(text)
    libraries = parse_libraries(text)

    # Run the flow to the final layout and its KLayout DRC
    log(f"flow in {folder}")
    code, seconds = run([FLOW / "run.sh", folder, "finish", "drc"], folder / "flow.log")
    log(f"flow took {seconds:.0f} s")
    if code != 0:
        raise FlowError(f"flow stopped with exit {code}, see {folder / 'flow.log'}")

    # Report each step's time from its log
    steps = sorted(logs.glob("*.log"))
    if not steps:
        raise FlowError(f"no step logs in {logs}")
    for step in steps:
        if step.name.endswith(".tmp.log"):
            raise FlowError(f"step log {step.name} was left unfinished")
        wall, cpu = parse_step_time(read(step))
        log(f"step {step.stem}: {wall:.0f} s wall, {cpu:.0f} s CPU")

    # Time the routed layout one corner at a time
    slacks = {}
    inputs = {}
    antenna = {}
    counts = {}
    skews = {}
    for corner in CORNERS:
        env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(results),
                   FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_LIB=libraries[corner],
                   FLOW_LEFT_OUT=" ".join(variables["FILL_CELLS"] + variables["TAP_CELL_NAME"]))
        report = folder / f"sta_{corner}.rpt"
        log(f"timing at the {corner} corner")
        code, seconds = run(["openroad", "-exit", "-no_init", "-threads", "2",
                             FLOW / "sta.tcl"], report, env=env)
        if code != 0:
            raise FlowError(f"timing at {corner} stopped with exit {code}, see {report}")
        text = read(report)
        slacks[corner] = parse_slacks(text)
        inputs[corner] = parse_input_slacks(text)
        antenna[corner] = parse_antenna_violations(text)
        counts[corner] = parse_counts(text)
        skews[corner] = parse_control_skew(text)
        log(f"{corner}: setup {slacks[corner][0]:+.3f} ns, hold {slacks[corner][1]:+.3f} ns, "
            f"from the deser setup {inputs[corner][0]:+.3f} ns, hold {inputs[corner][1]:+.3f} ns, "
            f"codes {skews[corner]:.3f} ns behind arm ({seconds:.0f} s)")
    setup, hold = worst_slacks(slacks)
    if len(set(antenna.values())) != 1 or len(set(counts.values())) != 1:
        raise FlowError("the two corners' sessions read different layouts")

    # Count the routing violations: the detailed router's, the antenna nets found on the final
    # layout above, and KLayout's on the final GDS with the platform's metal, via and grid rules
    route = parse_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    klayout = parse_klayout_violations(read(reports / "6_drc.lyrdb"))
    antenna = antenna[CORNERS[0]]
    log(f"violations: {route} from the detailed router, {antenna} antenna, {klayout} KLayout")

    # Count the cells after synthesis and in the final layout
    synth_cells, synth_flops = parse_synth_stat(read(reports / "synth_stat.txt"))
    final_cells, final_flops = counts[CORNERS[0]]

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = round(slacks[corner][0], 4)
        result[f"hold_slack_{corner}_ns"] = round(slacks[corner][1], 4)
    result["setup_slack_ns"] = round(setup, 4)
    result["hold_slack_ns"] = round(hold, 4)
    for corner in CORNERS:
        result[f"input_setup_slack_{corner}_ns"] = round(inputs[corner][0], 4)
        result[f"input_hold_slack_{corner}_ns"] = round(inputs[corner][1], 4)
    for corner in CORNERS:
        result[f"control_skew_{corner}_ns"] = round(skews[corner], 4)
    result["route_violations"] = route
    result["klayout_violations"] = klayout
    result["antenna_violations"] = antenna
    result["drc_violations"] = route + antenna + klayout
    result["synth_cells"] = synth_cells
    result["synth_flops"] = synth_flops
    result["final_cells"] = final_cells
    result["final_flops"] = final_flops

    # Count this bench's CPU, its own and that of every step it waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = round(own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime, 1)
    result["wall_s"] = round(time.time() - started, 1)
    for name, value in result.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, KeyError) as error:
        log(f"flow bench failed: {error}")
        sys.exit(1)

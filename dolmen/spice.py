"""ngspice runner for the project's decks."""

import argparse
import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["esd", "term", "bias", "ctle", "dqs_rx", "dqs_gate", "strobe_dly", "slicer", "deser"]

# Corners as the locked limits define them
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=25, res="typical", cap="typical", vddq=1.2),
    "ss": dict(process="ss", vdd=1.71, temp=105, res="high", cap="high", vddq=1.14),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low", vddq=1.26),
}

# Crossed corners, run outside CI: slow and cold, fast and hot at low supply, and the passives
# against the transistors
CROSSED = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high", vddq=1.14),
    "ff_hot": dict(process="ff", vdd=1.71, temp=105, res="low", cap="low", vddq=1.14),
    "ss_rclow": dict(process="ss", vdd=1.71, temp=105, res="low", cap="low", vddq=1.14),
    "ff_rchigh": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high", vddq=1.26),
}
CORNERS.update(CROSSED)

# The kit's own start-up settings, as signoff gives ngspice
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# CPU seconds of the last ngspice run on each thread
LAST_RUN = threading.local()


class SpiceError(RuntimeError):
    pass


def corner_header(name):
    """Model header for a corner, the same files that signoff includes."""
    corner = CORNERS[name]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = f"res_{corner['res']}__cap_{corner['cap']}"
    nominal = {"typical": "nom"}
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {pdk}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {pdk}/continuous/parameters_res_{nominal.get(corner['res'], corner['res'])}.spice",
        f".include {pdk}/continuous/parameters_cap_{nominal.get(corner['cap'], corner['cap'])}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {pdk}/continuous/models_{part}.spice")
    lines += [
        f".include {pdk}/corners/{corner['process']}.spice",
        f".include {pdk}/corners/{corner['process']}/specialized_cells.spice",
        f".include {pdk}/rescap/{rescap}.spice",
        f".include {pdk}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddq={corner['vddq']}",
    ]
    return "\n".join(lines) + "\n"


def netlist_source():
    """Words for the netlists that the runs simulate, for generated files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return "the sign-off netlist, extracted where a block is drawn"
    return "the schematics in blocks/"


def subckt_body(text, cell):
    """The lines of one subcircuit, continuation lines joined, comments and blank lines left out."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise SpiceError(f"no subcircuit {cell} in the netlist")
    lines = [" ".join(line.split()) for line in match.group(0).splitlines()]
    return [line.split("$")[0].strip() for line in lines if line and not line.startswith("*")]


def cell_is_schematic(cells_text, cell):
    """Whether a netlist holds a cell as its schematic in blocks/, or another view of it.

    Under signoff a drawn block comes from its extracted layout.
    """
    schematic = (ROOT / "blocks" / f"{cell}.sp").read_text()
    return subckt_body(cells_text, cell) == subckt_body(schematic, cell)


def current_corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def prepare(run_dir, corner=None, params=None, cells=None, files=None):
    """Lay corner.spice, cells.spice, params.spice and other inputs in a run folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = corner or current_corner()

    # Take signoff's header and netlist where it gives them
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and corner == os.environ.get("SIGNOFF_CORNER"):
        text = Path(header).read_text()
    else:
        text = corner_header(corner)
    (run_dir / "corner.spice").write_text(text)
    if cells is not None:
        pass
    elif netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "".join((ROOT / "blocks" / f"{b}.sp").read_text() + "\n"
                        for b in BLOCKS if (ROOT / "blocks" / f"{b}.sp").exists())
    (run_dir / "cells.spice").write_text(cells)

    # Override deck parameters
    lines = [f".param {k}={v}" for k, v in (params or {}).items()]
    (run_dir / "params.spice").write_text("* parameters of this run\n" + "\n".join(lines) + "\n")
    for name, text in (files or {}).items():
        (run_dir / name).write_text(text)
    return run_dir


def spice_environment(run_dir):
    """Environment for ngspice with the kit's start-up settings.

    Under signoff SPICE_USERINIT_DIR already names its own start-up file, which is kept.
    """
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        (Path(run_dir) / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(Path(run_dir).resolve())
    return env


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ngspice holds about 1 MB per kit device and 100 MB besides; memory is counted in slots of
# a quarter gigabyte, from 75 % of the machine's
SLOT_MB = 256
MB_PER_DEVICE = 1.0
BASE_MB = 100
MEMORY_SHARE = 0.75
# Slots that a run at lowered priority leaves free for the runs at normal priority
RESERVE_SLOTS = 16


def memory_slots():
    """Slots that ngspice runs may hold at once."""
    if os.environ.get("DOLMEN_SPICE_SLOTS"):
        return max(1, int(os.environ["DOLMEN_SPICE_SLOTS"]))
    match = re.search(r"^MemTotal:\s+(\d+) kB", Path("/proc/meminfo").read_text(), re.M)
    if not match:
        raise SpiceError("/proc/meminfo gives no MemTotal")
    return max(1, int(int(match.group(1)) / 1024 * MEMORY_SHARE / SLOT_MB))


def _take_free(folder, total, wanted, held):
    """Lock free slots into held until it holds wanted, and return how many it holds."""
    for slot in range(total):
        if len(held) >= wanted:
            break
        if slot in held:
            continue
        handle = open(folder / f"slot{slot}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        held[slot] = handle
    return len(held)


@contextlib.contextmanager
def memory_held(weight):
    """Hold weight slots, shared by every run on this machine, while ngspice runs.

    CI runs six benches at once, each with several decks, which ran the machine out of memory.
    A run at normal priority takes the gate lock and collects its slots there, so a heavy deck
    is not starved by light ones. A run at lowered priority (the tt and ff benches under
    signoff) never waits inside the gate, and takes its slots only while the reserve stays
    free besides, so the slow corner's runs are not held up behind theirs. A killed run's locks
    fall with it.
    """
    folder = Path(tempfile.gettempdir()) / "dolmen-spice-slots"
    folder.mkdir(parents=True, exist_ok=True)
    total = memory_slots()
    weight = min(weight, total)
    reserve = min(RESERVE_SLOTS, total - weight) if os.nice(0) > 0 else 0
    held = {}
    try:
        while True:
            with open(folder / "gate", "a") as gate:
                fcntl.flock(gate, fcntl.LOCK_EX)
                if reserve == 0:
                    while _take_free(folder, total, weight, held) < weight:
                        time.sleep(0.5)
                    break
                if _take_free(folder, total, weight + reserve, held) >= weight + reserve:
                    for slot in sorted(held)[weight:]:
                        held.pop(slot).close()
                    break
                for handle in held.values():
                    handle.close()
                held.clear()
            time.sleep(1.0)
        yield
    finally:
        for handle in held.values():
            handle.close()


def netlist_text(path, run_dir, depth=0):
    """A netlist with its continuation lines joined and the project's includes read in.

    The kit's own files, named by absolute paths, are left out.
    """
    path = Path(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    parts = [text]
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        name = name.strip("'\"")
        if Path(name).is_absolute() or depth > 4:
            continue
        for folder in (path.parent, Path(run_dir)):
            if (folder / name).is_file():
                parts.append(netlist_text(folder / name, run_dir, depth + 1))
                break
    return "\n".join(parts)


def deck_weight(deck, run_dir):
    """Slots for a deck, from the kit devices that it instantiates."""
    text = netlist_text(deck, run_dir)
    bodies = {match.group(1).lower(): match.group(2) for match in
              re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    top = re.sub(r"^\.subckt\b.*?^\.ends[^\n]*", "", text, flags=re.M | re.S | re.I)

    def devices(body, seen):
        total = 0
        for line in re.findall(r"^x\S*\s[^\n]*", body, re.M | re.I):
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            model = next((word.lower() for word in reversed(words[1:])), "")
            if model.startswith("sky130_fd_pr__"):
                total += 1
            elif model in bodies and model not in seen:
                total += devices(bodies[model], seen | {model})
        return total

    return max(1, math.ceil((BASE_MB + MB_PER_DEVICE * devices(top, frozenset())) / SLOT_MB))


def run_timed(command, cwd, timeout, env):
    """Run a command to its end and return its completed process and its own CPU seconds.

    The CPU time is the child's alone, from wait4, so runs on other threads do not count.
    None in place of the process means that the time-out stopped it.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, text=True, env=env)
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                return None, 0.0
            time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        result = subprocess.CompletedProcess(command, process.returncode, out.read(), err.read())
    return result, usage.ru_utime + usage.ru_stime


def run_deck(deck, run_dir, corner=None, params=None, timeout=1800, expect=(), cells=None,
             files=None):
    """Run one deck in its own folder and return the figures that it printed."""
    deck = Path(deck).resolve()
    run_dir = prepare(run_dir, corner, params, cells, files)
    log = run_dir / (deck.stem + ".log")
    weight = deck_weight(deck, run_dir)
    with memory_held(weight):
        started = time.monotonic()
        result, cpu = run_timed(["ngspice", "-b", str(deck)], run_dir, timeout,
                                spice_environment(run_dir))
        wall = time.monotonic() - started
    LAST_RUN.cpu = cpu
    if result is None:
        raise SpiceError(f"{deck.name}: ngspice timed out after {timeout} s")
    log.write_text(result.stdout + result.stderr)
    print(f"[{time.strftime('%H:%M:%S')}] {deck.name} in {run_dir.name}: {wall:.0f} s, "
          f"{cpu:.0f} CPU s, {weight * SLOT_MB / 1024:.2f} GB held", file=sys.stderr, flush=True)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|could not find|timestep too small|no such vector",
                           line, re.I) and "errors = " not in line]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{deck.name} at {corner or current_corner()}: ngspice failed, see {log}\n"
                         + "\n".join(errors[:5]))
    figures = parse_figures(result.stdout)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{deck.name}: no figure {', '.join(missing)} in {log}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one ngspice deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=current_corner(), choices=sorted(CORNERS))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--dir", help="run folder (default build/run/DECK_CORNER)")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    run_dir = args.dir or ROOT / "build" / "run" / f"{Path(args.deck).stem}_{args.corner}"
    figures = run_deck(args.deck, run_dir, args.corner, params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {run_dir}", file=sys.stderr)


if __name__ == "__main__":
    main()

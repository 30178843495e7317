"""IBIS receiver bench."""

import json
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import term  # noqa: E402
from dolmen import spice  # noqa: E402

DECK = ROOT / "bench" / "ibis_pad.sp"
TERM_DECK = ROOT / "bench" / "term_sweep.sp"
IBIS_FILE = ROOT / "ibis" / "dolmen_rd.ibs"
CURVES_FILE = "ibis_curves.json"
PADS = ("dq", "dqs_t", "dqs_c")
CURVES = ("gnd_clamp", "power_clamp")
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
# The bench's own cells, and the blocks that the pads also need from the lane
PAD_CELLS = ("esd", "term", "ctle")
LANE_CELLS = ("bias", "dqs_rx")
# CTLE code that training picks at every corner
CTLE_CODE = 0
FCOMP = 1e9


def log(text):
    print(f"[{time.strftime('%H:%M:%S')}] [ibis] {text}", file=sys.stderr, flush=True)


def model_name(pad, odt):
    return f"dolmen_rd_{pad}" + ("_odt" if odt else "")


def defines(text, cell):
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I) is not None


def drawn_cells():
    """Cells that the sign-off configuration simulates from a layout."""
    with open(ROOT / "signoff" / "dolmen.toml", "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell}


def pad_cells():
    """The netlist that the pads are simulated on, and where each cell came from."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        text = Path(netlist).read_text()
    else:
        text = "".join((ROOT / "blocks" / f"{cell}.sp").read_text() + "\n"
                       for cell in PAD_CELLS + LANE_CELLS)
    missing = [cell for cell in PAD_CELLS if not defines(text, cell)]
    if missing:
        raise RuntimeError(f"the netlist holds no {', '.join(missing)}")

    # Add the lane's blocks that the sign-off netlist leaves out
    # An undrawn block's schematic is the circuit that every other bench simulates. A drawn one
    # must come through the netlist, so it must be among the bench's cells.
    drawn = drawn_cells()
    for cell in LANE_CELLS:
        if not defines(text, cell):
            if cell in drawn:
                raise RuntimeError(f"{cell} is drawn, so the ibis bench must list it as a cell")
            log(f"{cell} from blocks/{cell}.sp, as the netlist does not hold it")
            text += "\n" + (ROOT / "blocks" / f"{cell}.sp").read_text()
    source = {cell: "schematic" if spice.cell_is_schematic(text, cell) else "extracted"
              for cell in PAD_CELLS + LANE_CELLS}
    return text, source


def read_sweep(path):
    """Pad voltage, pad current and the pad's VDDQ current of one DC sweep."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: expected three finite columns of at least 10 rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise RuntimeError(f"{path}: pad voltage does not rise through the sweep")
    return data


def clamp_tables(gnd_sweep, power_sweep, vddq):
    """GND and POWER clamp tables from the two sweeps of one pad.

    The current into VDDQ is the power clamp, with the termination when it is on; the rest of
    the pad current, to VSS and into the CTLE, is the ground clamp. The power clamp's voltage is
    VDDQ less the pad's.
    """
    gnd = np.column_stack([np.round(gnd_sweep[:, 0], 6), gnd_sweep[:, 1] - gnd_sweep[:, 2]])
    power = np.column_stack([np.round(vddq - power_sweep[:, 0], 6), power_sweep[:, 2]])[::-1]
    return {"gnd_clamp": gnd, "power_clamp": power}


def calibrated_code(corner, root, cells):
    """Termination code that the calibration stand-in picks, as in the blocks bench."""
    expect = [f"sweep_ohm_code{code}" for code in term.CODES]
    found = spice.run_deck(TERM_DECK, root / "term_sweep", corner, expect=expect, cells=cells)
    ohms = {code: found[f"sweep_ohm_code{code}"] for code in term.CODES}
    code = term.select_code(ohms)
    return code, ohms[code]


def simulate(corner, root):
    """Clamp tables and C_comp of every pad, termination off and at the calibrated code."""
    cells, source = pad_cells()
    code, ohm = calibrated_code(corner, root, cells)
    log(f"termination calibrated to code {code} ({ohm:.1f} ohm) at {corner}")
    measured = {"corner": corner, "term_code": code, "term_ohm": ohm, "source": source,
                "netlist": "sign-off" if os.environ.get("SIGNOFF_NETLIST") else "schematics",
                "fcomp_hz": FCOMP, "models": {}}

    def sweep(odt, term_code):
        folder = root / ("pad_odt" if odt else "pad_off")
        log(f"pad sweeps at {corner} with termination code {term_code}")
        expect = [f"{pad}_c_comp_ff" for pad in PADS] + ["pad_vddq"]
        found = spice.run_deck(DECK, folder, corner, expect=expect, cells=cells,
                               params={"term_code": term_code, "ctle_code": CTLE_CODE,
                                       "fcomp": FCOMP})
        return folder, found

    # Sweep with the termination off and on side by side, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(sweep, (False, True), (0, code)))
    for odt, (folder, found) in zip((False, True), runs):
        measured["vddq"] = found["pad_vddq"]
        for pad in PADS:
            tables = clamp_tables(read_sweep(folder / f"ibis_{pad}_gnd.txt"),
                                  read_sweep(folder / f"ibis_{pad}_pwr.txt"), found["pad_vddq"])
            measured["models"][model_name(pad, odt)] = {
                "c_comp": found[f"{pad}_c_comp_ff"] * 1e-15,
                **{curve: tables[curve].tolist() for curve in CURVES}}
    return measured


def write_curves(measured, path):
    Path(path).write_text(json.dumps(measured, indent=1) + "\n")


def read_curves(path):
    measured = json.loads(Path(path).read_text())
    for model in measured["models"].values():
        for curve in CURVES:
            model[curve] = np.array(model[curve], dtype=float)
    return measured


# Comparison

def relative_pct(measured, shipped):
    if not measured or not np.isfinite(measured) or shipped is None or not np.isfinite(shipped):
        raise ValueError(f"cannot compare {shipped} with {measured}")
    return 100.0 * abs(shipped - measured) / abs(measured)


def outside_pct(measured, listed):
    """How far a value lies outside the range of a typ, min, max triple, in % of the value."""
    low, high = min(listed[1:]), max(listed[1:])
    nearest = min(max(measured, low), high)
    return relative_pct(measured, nearest)


def curve_mismatch_pct(measured, shipped):
    """Largest current difference over the measured curve's largest current, in %.

    Both are (voltage, current) rows. The shipped curve is read at the measured voltages and
    must span them.
    """
    measured = np.asarray(measured, dtype=float)
    shipped = np.asarray(shipped, dtype=float)
    if measured.ndim != 2 or shipped.ndim != 2 or len(measured) < 2 or len(shipped) < 2:
        raise ValueError("a curve needs at least two (voltage, current) rows")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(shipped))):
        raise ValueError("a curve holds a value that is not a number")
    order = np.argsort(shipped[:, 0], kind="stable")
    v_file, i_file = shipped[order, 0], shipped[order, 1]
    span = 1e-6
    if measured[:, 0].min() < v_file[0] - span or measured[:, 0].max() > v_file[-1] + span:
        raise ValueError(f"the shipped curve spans {v_file[0]:g} to {v_file[-1]:g} V, "
                         f"short of the measured {measured[:, 0].min():g} to {measured[:, 0].max():g} V")
    scale = np.max(np.abs(measured[:, 1]))
    if scale <= 0:
        raise ValueError("the measured curve carries no current")
    difference = np.abs(np.interp(measured[:, 0], v_file, i_file) - measured[:, 1])
    return 100.0 * float(np.max(difference)) / scale


def worst(mismatches):
    """The name and value of the largest mismatch."""
    if not mismatches:
        raise ValueError("nothing was compared")
    name = max(mismatches, key=lambda key: mismatches[key])
    return name, mismatches[name]


def corner_ccomp(text, model):
    """C_comp under [C Comp Corner] of a model, typ, slow and fast, from the file's text."""
    block = re.search(rf"^\[Model\]\s+{re.escape(model)}\s*$(.*?)(?=^\[Model\]|^\[End\])", text,
                      re.M | re.S | re.I)
    if not block:
        raise ValueError(f"no [Model] {model} in the file")
    corner = re.search(r"^\[C Comp Corner\][^\n]*\n(.*?)(?=^\[)", block.group(1), re.M | re.S | re.I)
    if not corner:
        raise ValueError(f"[Model] {model} has no [C Comp Corner]")
    line = re.search(r"^C_comp\s+(\S+)\s+(\S+)\s+(\S+)", corner.group(1), re.M)
    if not line:
        raise ValueError(f"[Model] {model}: no C_comp row under [C Comp Corner]")
    return [ibis_number(word) for word in line.groups()]


def ibis_number(word):
    """An IBIS number, with a scale letter and a unit or not."""
    scales = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*", word)
    if not match:
        raise ValueError(f"{word!r} is not an IBIS number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def shipped_models(text, column):
    """C_comp and clamp curves of every model in an IBIS file, in one column.

    The file must parse with pyibis-ami. C_comp comes from [C Comp Corner], which lines up with
    the clamp columns, and the [Model] C_comp, which IBIS orders by size, must span it.
    """
    from pyibisami.ibis.parser import parse_ibis_file

    status, parsed = parse_ibis_file(text)
    if status != "Success!":
        raise ValueError(f"the IBIS file does not parse: {status}")
    index = {"typ": 0, "min": 1, "max": 2}[column]
    models = {}
    for name, model in parsed["models"].items():
        listed = model.ccomp
        if not isinstance(listed, list) or len(listed) != 3 or None in listed:
            raise ValueError(f"[Model] {name}: C_comp needs typ, min and max")
        if model.iv_data is None:
            raise ValueError(f"[Model] {name} has no clamp curves")
        entry = {"c_comp": corner_ccomp(text, name)[index], "c_comp_listed": listed}
        for curve in CURVES:
            if curve not in model.iv_data.curves:
                raise ValueError(f"[Model] {name} has no {curve} table")
            table = model.iv_data.curves[curve]
            entry[curve] = np.column_stack([table.v, table.current(column)])
        models[name] = entry
    return models


def compare(measured, shipped):
    """Mismatch in % of every C_comp and clamp curve, by item."""
    mismatches = {}
    for name, model in measured.items():
        if name not in shipped:
            raise ValueError(f"the IBIS file has no [Model] {name}")
        mismatches[f"{name}.c_comp"] = relative_pct(model["c_comp"], shipped[name]["c_comp"])
        mismatches[f"{name}.c_comp_range"] = outside_pct(model["c_comp"],
                                                         shipped[name]["c_comp_listed"])
        for curve in CURVES:
            mismatches[f"{name}.{curve}"] = curve_mismatch_pct(model[curve], shipped[name][curve])
    return mismatches


def current_at(table, volts):
    rows = np.flatnonzero(np.abs(table[:, 0] - volts) < 1e-6)
    if len(rows) != 1:
        raise ValueError(f"the curve has no point at {volts} V")
    return float(table[rows[0], 1])


def figures(measured, mismatches):
    """Figures that the bench prints, in their units."""
    _, mismatch = worst(mismatches)
    models = measured["models"]
    dq, odt = models[model_name("dq", False)], models[model_name("dq", True)]
    found = {"mismatch_pct": mismatch}
    for pad in PADS:
        found[f"{pad}_c_comp_pf"] = models[model_name(pad, False)]["c_comp"] * 1e12
    found["dq_odt_c_comp_pf"] = odt["c_comp"] * 1e12
    found["gnd_clamp_ma_at_m1v"] = current_at(dq["gnd_clamp"], -1.0) * 1e3
    found["power_clamp_ma_at_vddq_p1v"] = current_at(dq["power_clamp"], -1.0) * 1e3
    found["odt_ma_at_vddq_m0p4v"] = current_at(odt["power_clamp"], 0.4) * 1e3
    found["odt_code"] = measured["term_code"]
    return found


def run_root(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "run" / f"ibis_{corner}"


def main():
    started = time.monotonic()
    corner = spice.current_corner()
    if corner not in COLUMNS:
        raise RuntimeError(f"no IBIS column for corner {corner}")
    root = run_root(corner)
    root.mkdir(parents=True, exist_ok=True)

    # Simulate the pads and keep the curves
    measured = simulate(corner, root)
    write_curves(measured, root / CURVES_FILE)
    log(f"curves in {root / CURVES_FILE}")

    # Compare with the shipped model's column
    measured = read_curves(root / CURVES_FILE)
    if not IBIS_FILE.is_file():
        raise RuntimeError(f"no {IBIS_FILE.relative_to(ROOT)}")
    shipped = shipped_models(IBIS_FILE.read_text(), COLUMNS[corner])
    mismatches = compare(measured["models"], shipped)
    for name, value in mismatches.items():
        log(f"{name}: {value:.3f} %")
    name, value = worst(mismatches)
    log(f"worst is {name} at {value:.3f} % against the {COLUMNS[corner]} column")

    for key, value in figures(measured, mismatches).items():
        print(f"{key} = {value:.6g}", flush=True)

    # Report the bench's CPU, its own and its runs', and its time
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    wall = time.monotonic() - started
    log(f"ibis bench at {corner}: {cpu:.0f} CPU s in {wall:.0f} s")
    print(f"cpu_s = {cpu:.6g}", flush=True)
    print(f"wall_s = {wall:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError, spice.SpiceError) as error:
        log(f"failed: {error}")
        sys.exit(1)

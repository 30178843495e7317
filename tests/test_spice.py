"""ngspice runner and the kit's start-up settings."""

import os
import subprocess
from pathlib import Path

import pytest

from dolmen import spice

# In HSPICE mode the power operator keeps the sign of a negative base, (-2)^3 = -8, where
# ngspice's own mode gives 8, so the deck shows which mode ran it
MODE_DECK = """* start-up mode
bcube cube 0 v = (-2)^3
rcube cube 0 1k
.control
op
echo "cube = $&v(cube)"
if $?ng_nomodcheck
echo "nomodcheck = 1"
else
echo "nomodcheck = 0"
end
echo "threads = $num_threads"
.endc
.end
"""

CORNER_DECK = """* corner header
.include corner.spice
.csparam vdd_v={vdd} vddq_v={vddq}
vd d 0 {vdd}
xfet d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
btemp temp_node 0 v = temper
rtemp temp_node 0 1k
.control
op
let drain = -i(vd)
echo "vdd_seen = $&vdd_v"
echo "vddq_seen = $&vddq_v"
echo "temp_seen = $&v(temp_node)"
echo "drain_a = $&drain"
.endc
.end
"""

BROKEN_DECK = """* unknown subcircuit
xmissing a 0 nokit_cell
r1 a 0 1k
.control
op
echo "done = 1"
.endc
.end
"""

FAILED_MEASURE_DECK = """* a measure that finds no crossing
v1 n 0 pulse(0 1 1n 0.1n 0.1n 1n 4n)
r1 n 0 1k
.tran 10p 5n
.meas tran never when v(n)=5 rise=1
.control
run
echo "done = 1"
.endc
.end
"""

LONG_DECK = """* long transient
v1 n 0 sin(0 1 1g)
r1 n 0 1k
c1 n 0 1p
.control
tran 0.1p 10u
echo "done = 1"
.endc
.end
"""


def write_deck(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


@pytest.fixture
def own_start_up(monkeypatch):
    """Run as the project does outside signoff, with no start-up folder named."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def kit_settings():
    """The set lines of the kit's own ngspice start-up file."""
    spinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
    lines = [line.strip() for line in spinit.read_text().splitlines()
             if line.strip().startswith("set ")]
    assert lines, f"{spinit} holds no set lines"
    return lines


def test_start_up_file_holds_the_kit_settings(tmp_path, own_start_up):
    print("start-up file against the kit's spinit")
    env = spice.spice_environment(tmp_path)
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines and "set ng_nomodcheck" in lines
    assert "set num_threads=1" in lines
    for setting in kit_settings():
        assert setting in lines, setting


def test_run_deck_starts_ngspice_in_the_kit_mode(tmp_path, own_start_up):
    print("mode deck through run_deck")
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    figures = spice.run_deck(deck, tmp_path / "run", "tt", expect=["cube", "nomodcheck", "threads"])
    assert figures == {"cube": -8.0, "nomodcheck": 1.0, "threads": 1.0}


def test_mode_deck_tells_the_modes_apart(tmp_path):
    print("mode deck with no start-up file")
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(empty), HOME=str(empty))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=empty, capture_output=True, text=True,
                            timeout=60, env=env)
    figures = spice.parse_figures(result.stdout)
    assert figures["cube"] == 8.0 and figures["nomodcheck"] == 0.0


def test_signoff_start_up_folder_is_kept(tmp_path, own_start_up, monkeypatch):
    print("start-up folder named by the caller")
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    figures = spice.run_deck(deck, tmp_path / "run", "tt", expect=["cube"])
    assert figures["cube"] == -8.0
    assert not (tmp_path / "run" / ".spiceinit").exists()


@pytest.mark.parametrize("corner", sorted(spice.CORNERS))
def test_corner_header_reaches_the_deck(tmp_path, own_start_up, corner):
    print(f"corner header at {corner}")
    deck = write_deck(tmp_path, "corner.sp", CORNER_DECK)
    figures = spice.run_deck(deck, tmp_path / "run", corner,
                             expect=["vdd_seen", "vddq_seen", "temp_seen", "drain_a"])
    supplies = spice.CORNERS[corner]
    assert figures["vdd_seen"] == pytest.approx(supplies["vdd"], abs=1e-9)
    assert figures["vddq_seen"] == pytest.approx(supplies["vddq"], abs=1e-9)
    assert figures["temp_seen"] == pytest.approx(supplies["temp"], abs=1e-6)
    assert 1e-5 < figures["drain_a"] < 1e-3


def test_process_corner_moves_the_device(tmp_path, own_start_up):
    print("nfet current at ss, tt and ff, same supply and temperature in the deck")
    deck = write_deck(tmp_path, "corner.sp",
                      CORNER_DECK.replace("vd d 0 {vdd}", "vd d 0 1.8")
                      .replace(".include corner.spice", ".include corner.spice\n.temp 25"))
    drain = {corner: spice.run_deck(deck, tmp_path / corner, corner, expect=["drain_a"])["drain_a"]
             for corner in ["ss", "tt", "ff"]}
    print(", ".join(f"{corner} {value * 1e6:.0f} uA" for corner, value in drain.items()))
    assert drain["ss"] < 0.95 * drain["tt"] < 0.95 ** 2 * drain["ff"]


def test_deck_with_an_error_fails(tmp_path, own_start_up):
    print("deck with an unknown subcircuit")
    deck = write_deck(tmp_path, "broken.sp", BROKEN_DECK)
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck, tmp_path / "run", "tt", expect=["done"])


def test_failed_measure_fails(tmp_path, own_start_up):
    print("deck with a measure that finds nothing")
    deck = write_deck(tmp_path, "measure.sp", FAILED_MEASURE_DECK)
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck, tmp_path / "run", "tt", expect=["done"])


def test_missing_figure_fails(tmp_path, own_start_up):
    print("figure that the deck never prints")
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    with pytest.raises(spice.SpiceError, match="no figure absent"):
        spice.run_deck(deck, tmp_path / "run", "tt", expect=["cube", "absent"])


def test_time_out_fails(tmp_path, own_start_up):
    print("transient stopped by a 2 s time-out")
    deck = write_deck(tmp_path, "long.sp", LONG_DECK)
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run_deck(deck, tmp_path / "run", "tt", timeout=2, expect=["done"])


def test_missing_simulator_fails(tmp_path, own_start_up, monkeypatch):
    print("no ngspice on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    with pytest.raises((spice.SpiceError, OSError)):
        spice.run_deck(deck, tmp_path / "run", "tt", expect=["cube"])


def test_unknown_corner_fails(tmp_path, own_start_up):
    print("corner nokit")
    deck = write_deck(tmp_path, "mode.sp", MODE_DECK)
    with pytest.raises(KeyError):
        spice.run_deck(deck, tmp_path / "run", "nokit", expect=["cube"])


def test_figures_are_parsed_strictly():
    print("figure lines")
    text = "a = 1.5\nb = -2e-3\nc = nan\nd = 4 ps\n e=7 \nnote: f = 3 V\n"
    assert spice.parse_figures(text) == {"a": 1.5, "b": -2e-3, "e": 7.0}


# Memory slots

CELLS = """.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pull-up
.ends inv
.subckt pair a y vdd
+ vss
x1 a m vdd vss inv
x2 m y vdd
+ vss inv
.ends pair
"""


def weight_of(tmp_path, instances):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "deck.sp"
    lines = [f"xp{k} in out{k} vdd 0 pair" for k in range(instances)]
    deck.write_text("* weight\n.include cells.spice\n" + "\n".join(lines) + "\n.end\n")
    return spice.deck_weight(deck, tmp_path)


def test_deck_weight_counts_nested_kit_devices(tmp_path):
    print("slots of a quarter gigabyte for 100 MB and 1 MB per kit device")
    # 39 pairs hold 156 kit devices, 256 MB in all; 40 pairs hold 160, four over
    assert weight_of(tmp_path, 39) == 1
    assert weight_of(tmp_path, 40) == 2
    assert weight_of(tmp_path, 575) == 10


def test_memory_held_takes_no_more_than_the_machine_has(tmp_path, monkeypatch):
    print("a run that asks for more slots than there are takes them all")
    monkeypatch.setenv("DOLMEN_SPICE_SLOTS", "2")
    monkeypatch.setattr(spice.tempfile, "gettempdir", lambda: str(tmp_path))
    with spice.memory_held(5):
        held = sorted(path.name for path in (tmp_path / "dolmen-spice-slots").iterdir())
    assert held == ["gate", "slot0", "slot1"]


def hold_in_child(tmp_path, weight, nice, started, release):
    """Hold slots in another process at a niceness, until release is set."""
    os.nice(nice)
    spice.tempfile.gettempdir = lambda: str(tmp_path)
    with spice.memory_held(weight):
        started.set()
        release.wait(30)


def test_a_niced_run_leaves_the_reserve_free(tmp_path, monkeypatch):
    print("a niced run waits while taking its slots would leave less than the reserve")
    import multiprocessing
    monkeypatch.setenv("DOLMEN_SPICE_SLOTS", "20")
    monkeypatch.setattr(spice, "RESERVE_SLOTS", 16)
    context = multiprocessing.get_context("fork")
    release = context.Event()
    first, second = context.Event(), context.Event()

    # Two slots taken at normal priority leave 18, enough for a niced run of 2 and the reserve
    holder = context.Process(target=hold_in_child, args=(tmp_path, 2, 0, first, release))
    holder.start()
    assert first.wait(20)
    niced = context.Process(target=hold_in_child, args=(tmp_path, 2, 5, second, release))
    niced.start()
    assert second.wait(20)
    release.set()
    holder.join(20)
    niced.join(20)

    # Four taken leave 16, so a niced run of 2 must wait until they are given back
    release.clear()
    first.clear()
    second.clear()
    holder = context.Process(target=hold_in_child, args=(tmp_path, 4, 0, first, release))
    holder.start()
    assert first.wait(20)
    niced = context.Process(target=hold_in_child, args=(tmp_path, 2, 5, second, release))
    niced.start()
    assert not second.wait(3)
    release.set()
    holder.join(20)
    assert second.wait(20)
    niced.join(20)


def test_cell_is_schematic_known_views():
    print("telling a block's schematic from another view of it")
    schematic = (spice.ROOT / "blocks" / "ctle.sp").read_text()
    assert spice.cell_is_schematic(schematic, "ctle")
    # Comments, blank lines and continuation lines do not make another view
    relaid = schematic.replace("\n.subckt ctle", "\n* drawn later\n\n.subckt ctle", 1)
    assert spice.cell_is_schematic(relaid, "ctle")
    other = "* ctle, extracted\n.subckt ctle in vref outp outn vdd vss nb c0 c1 c2 c3\n" \
            "X0 outp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n.ends\n"
    assert not spice.cell_is_schematic(other, "ctle")
    # A device that moves changes the view, whichever way round the texts are given
    lines = schematic.splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("XMinp"))
    lines[device] = lines[device].replace("w=", "w=1", 1)
    assert not spice.cell_is_schematic("\n".join(lines), "ctle")


def test_cell_is_schematic_without_the_cell_fails():
    print("refusing a netlist without the cell")
    with pytest.raises(spice.SpiceError):
        spice.cell_is_schematic(".subckt esd pad vddq vss\n.ends esd\n", "ctle")

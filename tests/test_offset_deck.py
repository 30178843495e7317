"""Slicer offset deck."""

import re
from pathlib import Path

import pytest

from bench import offset
from dolmen import spice

DECK = Path(__file__).resolve().parent.parent / "bench" / "offset.sp"


def deck_text():
    return DECK.read_text()


def control_value(name):
    match = re.search(rf"^let {name} = (\S+)$", deck_text(), re.M)
    assert match, f"no {name} in {DECK.name}"
    return float(match.group(1))


def run_copy(folder, text):
    """Run a copy of the deck with the kit at tt and no mismatch, as the bench feeds it."""
    path = Path(folder) / "offset.sp"
    path.write_text(offset.deck_text(text))
    return spice.run_deck(path, Path(folder) / "run", "tt",
                          expect=["offset_mv", "offset_f_mv"], timeout=600)


@pytest.fixture
def own_start_up(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def test_slicers_are_reached_by_their_ports_only():
    print("two slicers by name with seven ports, no copy of the cell and no inner net")
    text = deck_text()
    instances = re.findall(r"^x\w+((?:\s+\S+){7})\s+slicer\s*$", text, re.M | re.I)
    assert len(instances) == 2
    assert instances[0].split()[:2] == instances[1].split()[:2] == ["inp", "inn"]
    assert not re.search(r"^\.subckt\s+slicer\b", text, re.M | re.I)
    assert not re.search(r"^\.include", text, re.M | re.I)
    assert not re.search(r"\bx[rf]\.", text, re.I)


def test_search_spans_60_mv_to_a_tenth():
    print("search range and the bracket it ends with")
    span = control_value("span")
    resolution = control_value("resolution")
    assert span >= 60e-3
    assert resolution <= 0.1e-3
    steps = 0
    width = 2 * span
    while width > resolution:
        width /= 2
        steps += 1
    print(f"  +-{span * 1e3:.0f} mV in {steps} halvings to {width * 1e3:.4f} mV")
    assert width <= 0.1e-3


def test_offset_is_centred_without_mismatch(tmp_path, own_start_up, monkeypatch, capsys):
    print("symmetric slicers at tt without mismatch, through the bench's entry")
    header = capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    print(header + f"  r {figures['offset_mv']:+.3f} mV, f {figures['offset_f_mv']:+.3f} mV, "
          f"{figures['cpu_s']:.1f} CPU s in {figures['wall_s']:.1f} s")
    assert abs(figures["offset_mv"]) <= 0.1
    assert abs(figures["offset_f_mv"]) <= 0.1
    assert figures["cpu_s"] > 0 and figures["wall_s"] > 0


def test_entry_feeds_the_deck_unchanged():
    print("the bench adds the corner and the cells after the title and keeps every deck line")
    fed = offset.deck_text(deck_text()).splitlines()
    own = deck_text().splitlines()
    assert fed[:3] == [own[0], ".include corner.spice", ".include cells.spice"]
    assert fed[3:] == own[1:]


def test_search_without_a_flip_fails(tmp_path, own_start_up):
    print("deliberate test bug: clocks that never rise, so neither slicer decides")
    text = deck_text()
    broken = re.sub(r"^(vckb? \w+ 0 pulse\(0) \{vdd\}", r"\1 0", text, flags=re.M)
    broken = re.sub(r"^let span = \S+$", "let span = 2e-3", broken, flags=re.M)
    assert broken.count("pulse(0 0 ") == 2
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        run_copy(tmp_path, broken)

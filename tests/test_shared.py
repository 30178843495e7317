"""Block runs shared by the blocks and lane benches within one sign-off run."""

import json
import multiprocessing
import os
import time
from pathlib import Path

import pytest

from dolmen import shared

UNITS = [("slow", 0.6), ("mid", 0.3), ("quick", 0.1), ("tiny", 0.05)]


def signoff_env(tmp_path, bench, netlist_text="* cells\n"):
    """The variables that signoff gives a bench's command at tt."""
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    header = folder / "header.spice"
    header.write_text("* tt\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header)}


def bench_process(env, log_path, result_path):
    """One bench: every unit through shared.Runs, each writing who simulated it."""
    os.environ.update(env)
    bench = Path(env["SIGNOFF_DIR"]).parent.name

    def unit(name, seconds):
        def compute(folder):
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "made_by").write_text(bench)
            with open(log_path, "a") as handle:
                handle.write(f"{name} {bench}\n")
            time.sleep(seconds)
            return {f"{name}_value": float(len(name))}
        return (name, name, compute)

    runs = shared.Runs(env["SIGNOFF_DIR"], workers=2)
    results = runs.run_all([unit(name, seconds) for name, seconds in UNITS])
    Path(result_path).write_text(json.dumps(results))


def run_two(tmp_path, lane_netlist="* The cells of bench lane\n.subckt a\n.ends\n"):
    log_path = tmp_path / "computed.txt"
    processes = []
    for bench, netlist in (("blocks", "* The cells of bench blocks\n.subckt a\n.ends\n"),
                           ("lane", lane_netlist)):
        env = signoff_env(tmp_path, bench, netlist)
        process = multiprocessing.get_context("spawn").Process(
            target=bench_process, args=(env, log_path, tmp_path / f"{bench}.json"))
        process.start()
        processes.append(process)
    for process in processes:
        process.join(60)
        assert process.exitcode == 0
    computed = log_path.read_text().split("\n")
    return [line.split() for line in computed if line], {
        bench: json.loads((tmp_path / f"{bench}.json").read_text()) for bench in ("blocks", "lane")}


def test_each_unit_runs_once_and_both_benches_read_it(tmp_path):
    print("two benches at tt share four units")
    computed, results = run_two(tmp_path)
    names = sorted(name for name, _ in computed)
    assert names == sorted(name for name, _ in UNITS)
    assert results["blocks"] == results["lane"]
    assert results["lane"]["slow"] == {"slow_value": 4.0}

    # Both benches' folders lead to the one run, kept in the blocks bench's folder
    for bench in ("blocks", "lane"):
        for name, _ in UNITS:
            own = tmp_path / "spec" / bench / "tt" / name
            assert own.is_symlink()
            assert own.resolve() == (tmp_path / "spec" / "blocks" / "tt" / "shared" / name).resolve()


def test_other_netlists_are_not_shared(tmp_path):
    print("the lane bench sees another netlist, so each bench runs its own units")
    computed, results = run_two(tmp_path, lane_netlist="* The cells of bench lane\n.subckt b\n.ends\n")
    assert sorted(computed) == sorted([name, bench] for name, _ in UNITS for bench in ("blocks", "lane"))
    # Whichever bench came second kept to its own runs: each folder holds its own bench's run
    for bench in ("blocks", "lane"):
        for name, _ in UNITS:
            made_by = tmp_path / "spec" / bench / "tt" / name / "made_by"
            assert made_by.read_text() == bench


def test_outside_signoff_every_run_is_the_benchs_own(tmp_path, monkeypatch):
    print("no SIGNOFF_DIR: the units run in the bench's own folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    runs = shared.Runs(tmp_path / "own", workers=2)
    assert runs.root is None
    results = runs.run_all([("a", "a", lambda folder: {"x": 1.0})])
    assert results == {"a": {"x": 1.0}}


def test_a_failed_unit_fails_the_bench(tmp_path, monkeypatch):
    print("a unit that raises stops run_all with its error")
    for name, value in signoff_env(tmp_path, "blocks").items():
        monkeypatch.setenv(name, value)

    def broken(folder):
        raise RuntimeError("ngspice failed")

    runs = shared.Runs(tmp_path / "spec" / "blocks" / "tt", workers=2)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        runs.run_all([("broken", "broken", broken), ("fine", "fine", lambda folder: {"x": 1.0})])
    # Nothing was recorded for the failed unit, so the other bench simulates it again
    assert not (runs.root / "broken.json").exists()

"""Bench units side by side."""

import threading
import time

import pytest

from bench import run


def test_units_return_in_their_order(tmp_path):
    print("figures of every unit, by name, each in its own folder")

    def unit(value):
        def compute(folder):
            time.sleep(0.05 * (3 - value))
            return {"value": value, "folder": folder.name}
        return compute

    found = run.run_units([(f"u{k}", f"f{k}", unit(k)) for k in range(3)], tmp_path)
    assert list(found) == ["u0", "u1", "u2"]
    assert [found[f"u{k}"]["folder"] for k in range(3)] == ["f0", "f1", "f2"]


def test_failure_drops_the_units_not_started(tmp_path):
    print("a failing unit is raised, and the queued units never start")
    started = []
    lock = threading.Lock()

    def fail(folder):
        raise RuntimeError("simulation failed")

    def slow(folder):
        with lock:
            started.append(folder.name)
        time.sleep(0.2)
        return {}

    units = [("bad", "bad", fail)] + [(f"u{k}", f"u{k}", slow) for k in range(12)]
    with pytest.raises(RuntimeError, match="simulation failed"):
        run.run_units(units, tmp_path)
    assert len(started) < 12


def test_blocks_bench_runs_every_block():
    print("every block bench but the termination, which runs first, is a unit of the blocks bench")
    assert set(run.BLOCK_BENCHES) - set(run.BLOCKS_ORDER) == {"term"}
    assert len(run.BLOCKS_ORDER) == len(set(run.BLOCKS_ORDER))
    assert set(run.FIT_ORDER) <= set(run.BLOCKS_ORDER)


def test_times_are_the_last_figures(capsys):
    print("the bench ends with its CPU and wall time as figures")
    header = capsys.readouterr().out
    run.emit_times("a bench")
    lines = capsys.readouterr().out.splitlines()
    print(header + "  " + ", ".join(lines))
    assert [line.split(" = ")[0] for line in lines] == ["cpu_s", "wall_s"]
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines)

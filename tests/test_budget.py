"""Link and energy budget."""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "model" / "budget.py"
SPEC = importlib.util.spec_from_file_location("budget", PATH)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)


def test_training_stages_add_to_the_plan():
    print("training stages against 200, 748 and 704 word clocks")
    stages = budget.training_word_clocks()
    assert stages["gate"] == 200
    assert stages["ctle"] == pytest.approx(748)
    assert stages["deskew"] == pytest.approx(704)
    assert sum(stages.values()) == pytest.approx(1652)
    assert budget.TIMEOUT_FACTOR * sum(stages.values()) == pytest.approx(2065)


def test_timing_and_energy_sums():
    print("130 ps a side, 6 pJ a bit, 27 mW of termination")
    assert budget.timing_per_side_ps() == pytest.approx(130)
    assert budget.required_width_ui() == pytest.approx(0.52)
    assert budget.energy_pj() == pytest.approx(6.0)
    assert budget.termination_mw() == pytest.approx(27.0)


def test_height_need_grows_with_ctle_gain():
    print("the Vref offset counts through the CTLE's DC gain")
    assert budget.required_height_mv(0.0) == pytest.approx(20.0)
    assert budget.required_height_mv(1.0) == pytest.approx(70.0)


def test_error_rate_estimate():
    print("a closed eye is a coin toss, a wider eye fails less")
    assert budget.error_rate(0.0, 0.5) == 0.5
    assert budget.error_rate(20.0, 0.3) > budget.error_rate(40.0, 0.5)
    assert budget.q_function(0.0) == pytest.approx(0.5)


def test_prints_every_row(capsys):
    print("the budget prints, with a run's figures beside it")
    assert budget.main(["--figure", "eye_height_mv=150", "--figure", "train_word_clocks=1500"]) == 0
    text = capsys.readouterr().out
    assert "Training in the model" in text and "margin over the need" in text

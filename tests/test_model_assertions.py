"""Model blocks: seamless bursts and the assertions, each made to fire."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dolmen import model_fit, spice, train
from test_model_fit import synthetic_parameters

ROOT = Path(model_fit.ROOT)
TESTBENCH = ROOT / "tests" / "model" / "model_blocks_tb.sv"

# Planted bug, applied to a copy of the model only
IGNORES_ARM = '''\
Deliberate test bug: the gate decides to open without looking at arm, so a low of pre
that began while armed opens it even when arm fell during the timer. The model must stop
with "opened while not armed".

--- a/model/dolmen_dqs_gate.sv
+++ b/model/dolmen_dqs_gate.sv
@@ -108,8 +108,7 @@
         automatic int disarm_index = disarms;
         begin
           #(GATE_TIMER_PS);
-          if (pre && lows == low_index && disarms == disarm_index && arm === 1'b1 && !is_open
-              && clr !== 1'b1 && !dqs)
+          if (pre && lows == low_index && !is_open && clr !== 1'b1 && !dqs)
             open_gate();
         end
       join_none
'''
BLOCKS = ["dolmen_params", "dolmen_ctle", "dolmen_slicer", "dolmen_dqs_gate", "dolmen_strobe_dly",
          "dolmen_deser"]

# Made-up block figures that put every edge of the testbench well inside its window
FIGURES = {"GATE_TIMER_PS": 800.0, "GATE_OPEN_PS": 140.0, "GATE_DELAY_PS": 100.0,
           "STROBE_WIRE_PS": 0.0, "CKB_SKEW_PS": 0.0, "OPEN_D_LEAD_PS": 100.0, "OPEN_D_EXTRA_FALL_PS": 500.0,
           "SLICER_OFFSET_V": 0.0, "SLICER_APERTURE_PS": 20.0, "SLICER_CLK_TO_Q_PS": 150.0,
           "DESER_SETUP_PS": 300.0, "DESER_WCLK_DELAY_PS": 700.0, "WCLK_WIDTH_PS": 2000.0}


def with_figures(text, figures):
    """A parameter file with some scalar figures replaced."""
    for name, value in figures.items():
        text, count = re.subn(rf"(localparam real {name} = )[^;]*;", rf"\g<1>{value};", text)
        assert count == 1, f"{name} is not a scalar of the parameter file"
    return text


def patched_model(folder, text):
    """A copy of the model with a deliberate test bug applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted bug cannot be applied")
    copy = folder / "patched"
    (copy / "model").mkdir(parents=True, exist_ok=True)
    for name in BLOCKS:
        shutil.copy(ROOT / "model" / f"{name}.sv", copy / "model")
    patch = folder / "planted.patch"
    patch.write_text(text)
    print(f"applying a planted bug to a copy of the model: {text.splitlines()[0]}")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "model"


def build(folder, figures, model=None):
    """The block testbench on a made-up parameter file, built with Verilator."""
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not installed, so the model's cases cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    model = model or ROOT / "model"
    text = model_fit.svh_text(synthetic_parameters(folder), "tests/test_model_assertions.py")
    params = folder / "params.svh"
    params.write_text(with_figures(text, figures))
    sources = [model / f"{name}.sv" for name in BLOCKS] + [TESTBENCH]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-MAKEFLAGS",
               "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", "--top-module", "model_blocks_tb",
               f"+define+PARAMS={params}", "-Mdir", str(folder / "obj"), "-o", "model_blocks_tb"]
    print(f"building the block testbench in {folder}")
    result = subprocess.run(command + [str(path) for path in sources], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "obj" / "model_blocks_tb"


def run_case(executable, name):
    print(f"running case {name}")
    result = subprocess.run([str(executable), f"+case={name}"], cwd=executable.parent,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output.strip().splitlines()[-1] if output.strip() else "(no output)")
    return result.returncode, output


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model_blocks"), FIGURES)


@pytest.mark.parametrize("name", ["seamless", "gate_late_disarm", "gate_unarmed",
                                  "gate_lost_edge"])
def test_case_runs_clean(blocks, name):
    code, output = run_case(blocks, name)
    assert code == 0, output
    assert f"model_case_{name} = 1" in output
    assert f"case {name} ended" in output


@pytest.mark.parametrize("name, message", [
    ("gate_early_close", "dqs_gate: closed with arm low before its burst ended"),
    ("deser_uncounted", "while open_d is low, left uncounted"),
    ("ctle_range", "beyond the fitted span"),
])
def test_assertion_fires(blocks, name, message):
    code, output = run_case(blocks, name)
    assert code != 0, f"case {name} ran to its end:\n{output}"
    assert message in output, output
    assert f"case {name} ended" not in output


def test_late_decision_fires(tmp_path):
    print("a slicer slower than the deser's take of a group's last bit")
    late = dict(FIGURES, SLICER_CLK_TO_Q_PS=450.0)
    code, output = run_case(build(tmp_path, late), "seamless")
    assert code != 0, output
    assert "settles after the deser takes bit 7" in output, output


def test_open_unarmed_fires(tmp_path):
    print("a gate that decides to open without looking at arm")
    model = patched_model(tmp_path, IGNORES_ARM)
    code, output = run_case(build(tmp_path, FIGURES, model), "gate_unarmed")
    assert code != 0, output
    assert "dqs_gate: opened at" in output and "while not armed" in output, output
    assert "case gate_unarmed ended" not in output


def test_code_change_while_open_fires(tmp_path):
    print("a delay code moved inside a burst of the committed tt parameters")
    params = ROOT / "model" / "params" / "tt.svh"
    result = train.r6_case(params, tmp_path)
    assert result == {"r6_code_change_caught": 1.0}


@pytest.fixture(scope="module")
def eye(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_eye")
    print(f"building the eye testbench on the committed tt parameters in {folder}")
    executable, _ = train.build(ROOT / "model" / "params" / "tt.svh", folder, top="eye_tb")
    return executable, folder


def moved_codes(eye, name, after_arm_ps):
    """An eye run of one burst with every delay code moved some time after arm rises."""
    executable, folder = eye
    run_folder = folder / name
    run_folder.mkdir()
    schedule, plusargs = train.eye_plusargs({"ctle": 8, "delay": 0, "skip": 2}, 1, run_folder,
                                            spice.CORNERS["tt"]["vdd"])
    moved = (schedule.arm[0][0] + train.EYE_OFFSET) * 1e12 + after_arm_ps
    plusargs["move_codes_at"] = f"{moved:.3f}"
    print(f"moving the delay codes {after_arm_ps:.0f} ps after arm rises, at {moved:.0f} ps")
    return train.run(executable, plusargs, run_folder, name)


def test_code_change_on_arm_edge_passes(eye):
    moved_codes(eye, "on_arm_edge", 0.0)


def test_code_change_while_armed_fires(eye):
    with pytest.raises(RuntimeError, match="changed while its gate was armed"):
        moved_codes(eye, "armed", 100.0)

"""The model's own testbench (model/tb_ransc.sv) passes on the model and fails on each
planted model bug (tests/faults/model_*.patch, applied to a copy)."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def run_tb(tree):
    """Compile and run the testbench in `tree`; (exit code, output). A missing
    Icarus fails the test: it is never a pass."""
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb", "model/ransc.sv", "model/tb_ransc.sv"],
                           cwd=tree, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", "tb"], cwd=tree, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    return tmp_path


def test_testbench_passes_on_the_model(copy):
    code, out = run_tb(copy)
    assert code == 0, out
    assert "tb_ransc: all checks passed" in out
    assert "FAIL" not in out


@pytest.mark.parametrize("fault", ["model_cfly_twice", "model_one_branch"])
def test_testbench_fails_on_a_planted_model_bug(copy, fault):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, out = run_tb(copy)
    assert code != 0, out
    assert "FAIL exact form" in out

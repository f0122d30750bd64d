"""Make targets in a fresh tree."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Targets that simulate the whole pump, whose power stage is the extraction of its drawing
WHOLE_PUMP = ["typ", "loop", "loop-running", "noise", "held-guess", "ledger", "step-mismatch", "function-mismatch",
              "sweep-load", "mapping", "soak", "model", "sim", "layout", "signoff", "test"]


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("fresh")
    shutil.copy(ROOT / "Makefile", tree / "Makefile")
    for folder in ("rtl", "layout", "circuit"):
        shutil.copytree(ROOT / folder, tree / folder)
    return tree


def dry_run(tree, target):
    print(f"make -n {target} in a tree with no build folder")
    ran = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout.splitlines()


def first(lines, text):
    return next((number for number, line in enumerate(lines) if text in line), None)


@pytest.mark.parametrize("target", WHOLE_PUMP)
def test_whole_pump_targets_draw_the_stage_first(fresh_tree, target):
    lines = dry_run(fresh_tree, target)
    drawn = first(lines, "layout/power_stage.py")
    simulated = first(lines, "signoff ")
    assert simulated is not None, f"make -n {target} runs no signoff command"
    assert drawn is not None and drawn < simulated, f"{target} simulates before the stage is drawn"


def test_a_target_that_draws_nothing_is_caught(fresh_tree):
    lines = dry_run(fresh_tree, "logic")
    assert first(lines, "signoff ") is not None
    assert first(lines, "layout/power_stage.py") is None

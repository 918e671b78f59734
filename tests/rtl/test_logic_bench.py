# ============================================================================
# test_logic_bench.py   Tests of the logic bench around the model
# ============================================================================

import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
PARAMS = os.path.join(ROOT, "tests", "cases", "logic_params.txt")


@pytest.fixture
def tree(tmp_path):
    """A copy of what bench/logic.sh reads, with its own output folder."""
    for folder in ("rtl", "model", "bench"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    shutil.copytree(os.path.join(ROOT, "tests", "rtl"), tmp_path / "tests" / "rtl")
    (tmp_path / "out").mkdir()
    return tmp_path


def run(tree, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tree / "out"), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["bash", "bench/logic.sh", *arguments], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    return done, {name: int(value) for name, value in figures.items()}


def test_short_run_passes(tree):
    done, figures = run(tree, PARAMS, "+conversions=64")
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": 0, "reset_unknowns": 0}
    log = (tree / "out" / "tb_almtic_logic.log").read_text()
    assert "conversions = 64 64" in log
    assert "clears = 128" in log

    # a reset between a strobe and its word drops that word, in the model too
    words = int(re.search(r"(?m)^stream_words = (\d+)$", log)[1])
    assert 126 <= words <= 128


def test_planted_fault_fails(tree):
    with open(os.path.join(ROOT, "tests", "faults", "sar_latch_edge.patch")) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tree, stdin=patch, check=True)
    done, figures = run(tree, PARAMS, "+conversions=64")
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 64


def test_late_clear_fails(tree):
    with open(os.path.join(ROOT, "tests", "faults", "sar_clear_late.patch")) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tree, stdin=patch, check=True)
    done, figures = run(tree, PARAMS, "+conversions=64")
    assert done.returncode == 0, done.stderr
    # every one of the 128 clears is checked 0.5 ns after its edge
    assert figures["failures"] >= 128


def test_garbled_parameter_file_fails(tree):
    done, figures = run(tree, os.path.join(ROOT, "tests", "cases", "logic_params_garbled.txt"), "+conversions=64")
    assert done.returncode != 0
    assert figures == {}
    assert "not a number" in done.stderr


def test_missing_parameter_file_fails(tree):
    done, figures = run(tree, str(tree / "none.txt"), "+conversions=64")
    assert done.returncode != 0
    assert figures == {}


def test_missing_model_fails(tree):
    shutil.rmtree(tree / "model")
    done, figures = run(tree, PARAMS, "+conversions=64")
    assert done.returncode != 0
    assert figures == {}

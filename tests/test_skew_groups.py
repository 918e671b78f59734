# ============================================================================
# test_skew_groups.py   Tests of the skew attribution by device group
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import skew_groups as sg  # noqa: E402


def write_group(root, name, shifts, text=None):
    for seed, shift in shifts.items():
        folder = root / name / "spec" / "skew32" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text if text is not None else f"shift_ps = {shift:.6f}\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_two_independent_groups_close_the_total(tmp_path):
    rng = np.random.default_rng(3)
    a = rng.normal(0, 4.0, 30)
    b = rng.normal(0, 1.0, 30)
    write_group(tmp_path, "all", dict(enumerate(a + b + 2.0, 1)))
    write_group(tmp_path, "big", dict(enumerate(a, 1)))
    write_group(tmp_path, "small", dict(enumerate(b, 1)))
    total = sg.read_run(tmp_path / "all")
    result = sg.attribute(total, {"big": sg.read_run(tmp_path / "big"),
                                  "small": sg.read_run(tmp_path / "small")})
    rows = {name: (sigma, share) for name, sigma, share in result["rows"]}
    assert rows["big"][0] == pytest.approx(np.std(a, ddof=1), rel=1e-4)
    assert rows["small"][0] == pytest.approx(np.std(b, ddof=1), rel=1e-4)
    assert rows["big"][1] > 5*rows["small"][1]
    assert result["seed_residual_ps"] < 1e-4
    assert result["sigma_ps"] == pytest.approx(np.std(a + b, ddof=1), rel=1e-4)


def test_a_missing_group_shows_in_the_seed_residual(tmp_path):
    rng = np.random.default_rng(5)
    a = rng.normal(0, 2.0, 20)
    b = rng.normal(0, 2.0, 20)
    write_group(tmp_path, "all", dict(enumerate(a + b, 1)))
    write_group(tmp_path, "first", dict(enumerate(a, 1)))
    result = sg.attribute(sg.read_run(tmp_path / "all"), {"first": sg.read_run(tmp_path / "first")})
    assert result["seed_residual_ps"] == pytest.approx(np.sqrt(np.mean((b - b.mean())**2)), rel=1e-4)
    assert 0.2 < result["share_sum"] < 0.8


def test_rows_keep_the_order_given(tmp_path):
    write_group(tmp_path, "all", {1: 1.0, 2: -1.0, 3: 3.0})
    write_group(tmp_path, "x", {1: 0.5, 2: -0.5, 3: 1.0})
    write_group(tmp_path, "y", {1: 0.1, 2: 0.0, 3: 0.3})
    total = sg.read_run(tmp_path / "all")
    for order in (["x", "y"], ["y", "x"]):
        result = sg.attribute(total, {name: sg.read_run(tmp_path / name) for name in order})
        assert [row[0] for row in result["rows"]] == order


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_seeds_that_differ_fail(tmp_path):
    write_group(tmp_path, "all", {1: 1.0, 2: -1.0, 3: 3.0})
    write_group(tmp_path, "x", {1: 0.5, 2: -0.5, 4: 1.0})
    with pytest.raises(sg.GroupError):
        sg.attribute(sg.read_run(tmp_path / "all"), {"x": sg.read_run(tmp_path / "x")})


def test_a_garbled_log_fails(tmp_path):
    write_group(tmp_path, "all", {1: 0, 2: 0, 3: 0}, text="skew32: ngspice failed\n")
    with pytest.raises(sg.GroupError):
        sg.read_run(tmp_path / "all")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(sg.GroupError):
        sg.read_run(tmp_path / "all")


def test_a_flat_total_fails(tmp_path):
    write_group(tmp_path, "all", {1: 1.0, 2: 1.0, 3: 1.0})
    with pytest.raises(sg.GroupError):
        sg.attribute(sg.read_run(tmp_path / "all"), {})

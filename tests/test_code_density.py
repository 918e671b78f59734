# ============================================================================
# test_code_density.py   Tests of the sine-histogram linearity
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import code_density  # noqa: E402

SCRIPT = ROOT / "scripts" / "code_density.py"
CASES = ROOT / "tests" / "cases"
COUNT = 2 ** 20


def sine(amplitude=520.0, thresholds=None):
    """A coherent sine through an ideal quantiser, or through the given transition levels."""
    n = np.arange(COUNT)
    values = 512 + amplitude * np.sin(2 * np.pi * 12345 * n / COUNT + 0.3)
    if thresholds is None:
        return np.clip(np.floor(values), 0, 1023).astype(int)
    return np.searchsorted(thresholds, values, side="right")


def at(measured, values, code):
    return float(values[measured == code][0])


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [520.0, 480.0])
def test_ideal_quantiser_has_no_dnl(amplitude):
    measured, dnl, inl = code_density.linearity(sine(amplitude))
    assert np.abs(dnl).max() < 0.01
    assert np.abs(inl).max() < 0.01
    if amplitude > 512:
        assert measured[0] == 1 and measured[-1] == 1022


def test_missing_code_reads_minus_one():
    codes = sine()
    codes[codes == 600] = 601
    measured, dnl, inl = code_density.linearity(codes)
    assert at(measured, dnl, 600) == pytest.approx(-1, abs=1e-9)
    assert at(measured, dnl, 601) == pytest.approx(1, abs=0.02)
    assert at(measured, inl, 600) == pytest.approx(-1, abs=0.02)


def test_wide_and_narrow_codes_in_both_orders():
    # code 300 half an LSB wide, code 301 half an LSB narrow, and the
    # other way round at codes 700 and 701
    thresholds = np.arange(1, 1024, dtype=float)
    thresholds[300] += 0.5
    thresholds[700] -= 0.5
    measured, dnl, inl = code_density.linearity(sine(thresholds=thresholds))
    assert at(measured, dnl, 300) == pytest.approx(0.5, abs=0.02)
    assert at(measured, dnl, 301) == pytest.approx(-0.5, abs=0.02)
    assert at(measured, inl, 300) == pytest.approx(0.5, abs=0.02)
    assert at(measured, dnl, 700) == pytest.approx(-0.5, abs=0.02)
    assert at(measured, dnl, 701) == pytest.approx(0.5, abs=0.02)
    assert at(measured, inl, 700) == pytest.approx(-0.5, abs=0.02)


def test_command_line_counts_the_missing_code(tmp_path):
    codes = sine()
    codes[codes == 600] = 601
    path = tmp_path / "codes.txt"
    np.savetxt(path, codes, fmt="%d", header="test record")
    done = run(path, str(tmp_path / "density.png"))
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(values["missing_codes"]) == 1
    assert float(values["dnl_min_lsb"]) == pytest.approx(-1, abs=1e-3)
    assert (tmp_path / "density.png").stat().st_size > 0


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_garbled_and_missing_files_fail(tmp_path):
    for path in (CASES / "model_codes_garbled.txt", tmp_path / "none.txt"):
        done = run(path)
        assert done.returncode != 0
        assert "dnl" not in done.stdout


def test_record_without_a_sine_fails():
    with pytest.raises(ValueError):
        code_density.linearity(np.full(4096, 511))

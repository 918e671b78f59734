# ============================================================================
# test_model_spectrum.py   Tests of the model spectrum record
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_spectrum  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_spectrum.py"
CASES = ROOT / "tests" / "cases"
COUNT = 4096


def tone(bin_, amplitude, phase=0.2):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(COUNT) / COUNT + phase)


def test_sfdr_takes_the_larger_spur_in_both_orders():
    base = 512 + tone(1987, 450)
    assert model_spectrum.sfdr_db(base + tone(101, 4.5) + tone(733, 0.45), 1987) == pytest.approx(40, abs=0.01)
    assert model_spectrum.sfdr_db(base + tone(101, 0.45) + tone(733, 4.5), 1987) == pytest.approx(40, abs=0.01)


def test_record_prints_its_figures_and_plot(tmp_path):
    values = np.floor(512 + tone(1987, 450) + tone(61, 0.45))
    path = tmp_path / "codes.txt"
    np.savetxt(path, values, fmt="%d", header="test record")
    plot = tmp_path / "spectrum.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), str(plot), "test"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["image_dbc"] == pytest.approx(-60, abs=0.3)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.3)
    assert 55 < figures["sndr_db"] < 62
    assert plot.stat().st_size > 0


def test_garbled_and_missing_files_fail(tmp_path):
    for path in (CASES / "model_codes_garbled.txt", tmp_path / "none.txt"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path), str(tmp_path / "x.png")],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "sndr_db" not in done.stdout
        assert not (tmp_path / "x.png").exists()

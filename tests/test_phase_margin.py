# ============================================================================
# test_phase_margin.py   Tests of the loop phase margin measurement
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "phase_margin.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import phase_margin  # noqa: E402

FREQUENCY = np.logspace(1, 9, 161)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain, first, second):
    """Unity-gain frequency and phase margin of a two-pole loop, in closed form."""
    # |T|^2 = 1 is a quadratic in u = f^2
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    u = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return unity, margin


def write(path, frequency, loop):
    with open(path, "w") as handle:
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.8e}  {value.real:.8e} {value.imag:.8e} \n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, first, second", [
    (1e4, 100.0, 1e6),      # wide spacing, margin near 90 deg
    (1e4, 100.0, 1e5),      # crossover just above the second pole
    (100.0, 1e3, 1e4),      # close poles, margin near 18 deg
])
def test_two_pole_loop_matches_closed_form(gain, first, second):
    unity, margin = two_pole_answer(gain, first, second)
    found_margin, found_unity = phase_margin.worst_crossing(FREQUENCY, two_pole(gain, first, second))
    assert found_margin == pytest.approx(margin, abs=0.3)
    assert found_unity == pytest.approx(unity, rel=0.01)


def test_pole_at_crossover_gives_52_degrees():
    # w0/s over (1 + s/w0) crosses at f0 sqrt((sqrt 5 - 1)/2)
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e6
    loop = 1e3 / (1 + 1e3 * s / w0) / (1 + s / w0)
    margin, unity = phase_margin.worst_crossing(FREQUENCY, loop)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2))), abs=0.3)
    assert unity == pytest.approx(1e6 * np.sqrt((np.sqrt(5) - 1) / 2), rel=0.01)


def test_resonance_with_two_downward_crossings_reports_the_worst():
    # a 2 MHz peak of 34 dB lifts the curve back over 0 dB after the 100 kHz crossing
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 2e6
    peak = (s**2 + 2 * 0.5 * w0 * s + w0**2) / (s**2 + 2 * 0.01 * w0 * s + w0**2)
    loop = two_pole(1e3, 100.0, 1e9) * peak
    found = phase_margin.crossings(FREQUENCY, loop)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1e5, rel=0.02)
    assert found[1][1] < found[0][1] - 10
    margin, unity = phase_margin.worst_crossing(FREQUENCY, loop)
    assert (unity, margin) == found[1]


# ----------------------------------------------------------------------------
# Curves that must be refused
# ----------------------------------------------------------------------------

def test_curve_always_above_0_db_fails():
    with pytest.raises(phase_margin.MarginError):
        phase_margin.crossings(FREQUENCY, two_pole(1e8, 1e3, 1e10))


def test_curve_always_below_0_db_fails():
    with pytest.raises(phase_margin.MarginError):
        phase_margin.crossings(FREQUENCY, two_pole(0.5, 100.0, 1e6))


def test_positive_feedback_sign_fails():
    with pytest.raises(phase_margin.MarginError):
        phase_margin.crossings(FREQUENCY, -two_pole(1e4, 100.0, 1e6))


# ----------------------------------------------------------------------------
# Files and folders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_file_is_picked_in_either_order(tmp_path, order):
    loops = {"a": two_pole(1e4, 100.0, 1e6), "b": two_pole(1e4, 100.0, 1e5)}
    for index, name in enumerate(order):
        write(tmp_path / f"fvf_loop_{index}{name}.dat", FREQUENCY, loops[name])
    _, expected = two_pole_answer(1e4, 100.0, 1e5)
    result = run(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["phase_margin_deg"]) == pytest.approx(expected, abs=0.3)


def test_printed_figure_from_the_script(tmp_path):
    write(tmp_path / "fvf_loop_code0.dat", FREQUENCY, two_pole(1e4, 100.0, 1e6))
    unity, margin = two_pole_answer(1e4, 100.0, 1e6)
    result = run(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["phase_margin_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(lines["phase_margin_code0_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(lines["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.01)


def test_one_bad_file_fails_the_run(tmp_path):
    write(tmp_path / "fvf_loop_code0.dat", FREQUENCY, two_pole(1e4, 100.0, 1e6))
    write(tmp_path / "fvf_loop_code63.dat", FREQUENCY, two_pole(0.5, 100.0, 1e6))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


@pytest.mark.parametrize("case", ["phase_margin_garbled.dat", "phase_margin_two_columns.dat"])
def test_garbled_file_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "fvf_loop_code0.dat").write_text(source.read())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_falling_frequency_fails(tmp_path):
    write(tmp_path / "fvf_loop_code0.dat", FREQUENCY[::-1], two_pole(1e4, 100.0, 1e6)[::-1])
    assert run(tmp_path).returncode != 0


def test_empty_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails():
    with pytest.raises(phase_margin.MarginError):
        phase_margin.load(os.path.join(CASES, "phase_margin_absent.dat"))


# ----------------------------------------------------------------------------
# Double injection at a high-impedance node
# ----------------------------------------------------------------------------

def split_loop(gain, first, second, source_ohm, load_farad, frequency=FREQUENCY):
    """Voltage and current ratios of a loop broken between a driver of output
    resistance source_ohm and a capacitive load, and the loop gain itself."""
    forward = two_pole(gain, first, second, frequency)
    source = source_ohm * np.ones_like(frequency)
    load = 1 / (2j * np.pi * frequency * load_farad)
    voltage_ratio = forward + source / load
    current_ratio = (forward + 1) * load / source
    return voltage_ratio, current_ratio, forward * load / (source + load)


def test_double_injection_gives_the_loaded_loop():
    voltage_ratio, current_ratio, loop = split_loop(100.0, 1e4, 1e8, 50e3, 40e-15)
    combined = phase_margin.double_injection(voltage_ratio, current_ratio)
    assert np.allclose(combined, loop, rtol=1e-9)
    # the voltage ratio alone is far from the loop near the load pole
    assert np.max(np.abs(voltage_ratio - loop) / np.abs(loop)) > 1


def write_pair(folder, name, voltage_ratio, current_ratio, frequency=FREQUENCY):
    write(folder / f"fvf_vinj_{name}.dat", frequency, voltage_ratio)
    write(folder / f"fvf_iinj_{name}.dat", frequency, current_ratio)


def test_pair_is_printed_and_counts_for_the_worst(tmp_path):
    # load pole near the 1 MHz crossover, so this loop has the least margin
    voltage_ratio, current_ratio, loop = split_loop(100.0, 1e4, 1e8, 50e3, 3.2e-12)
    expected, _ = phase_margin.worst_crossing(FREQUENCY, loop)
    assert expected < 60
    write(tmp_path / "fvf_loop_hold_code0.dat", FREQUENCY, two_pole(1e4, 100.0, 1e7))
    write_pair(tmp_path, "hold_code0", voltage_ratio, current_ratio)
    result = run(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["phase_margin_inner_hold_code0_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(lines["phase_margin_deg"]) == pytest.approx(expected, abs=0.3)


def test_injection_without_its_pair_fails(tmp_path):
    voltage_ratio, _, _ = split_loop(100.0, 1e4, 1e8, 50e3, 40e-15)
    write(tmp_path / "fvf_loop_hold_code0.dat", FREQUENCY, two_pole(1e4, 100.0, 1e6))
    write(tmp_path / "fvf_vinj_hold_code0.dat", FREQUENCY, voltage_ratio)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_pair_on_different_frequencies_fails(tmp_path):
    voltage_ratio, current_ratio, _ = split_loop(100.0, 1e4, 1e8, 50e3, 40e-15)
    write(tmp_path / "fvf_vinj_hold_code0.dat", FREQUENCY, voltage_ratio)
    write(tmp_path / "fvf_iinj_hold_code0.dat", FREQUENCY * 1.01, current_ratio)
    assert run(tmp_path).returncode != 0

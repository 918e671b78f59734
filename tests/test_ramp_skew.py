# ============================================================================
# test_ramp_skew.py   Tests of the trim curve measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ramp_skew.py"
CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "ramp_skew_linear.txt"


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return done.returncode, values


def rewrite(tmp_path, change):
    lines = LINEAR.read_text().splitlines()
    path = tmp_path / "held.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def ch2_rising(lines, code):
    return next(i for i, line in enumerate(lines)
                if line.startswith(f"ch2 {code} 1 "))


def move_code(lines, code, picoseconds):
    # sampling t ps later raises a rising held value by 0.3 mV/ps, and lowers
    # a falling one as much
    out = []
    for line in lines:
        fields = line.split()
        if fields[0] == "ch2" and int(fields[1]) == code:
            direction = float(fields[2])
            fields[3] = f"{float(fields[3]) + 0.0003*picoseconds*direction:.9g}"
        out.append(" ".join(fields))
    return out


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_linear_curve():
    code, values = run(LINEAR)
    assert code == 0
    assert values["shift_low_ps"] == pytest.approx(-96, abs=0.01)
    assert values["shift_high_ps"] == pytest.approx(93, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(3, abs=0.001)
    assert values["step_min_ps"] == pytest.approx(3, abs=0.001)
    assert values["mean_step_ps"] == pytest.approx(3, abs=0.001)
    assert values["step_ratio"] == pytest.approx(1, abs=0.001)
    assert values["vgs_max_v"] == pytest.approx(1.41, abs=1e-6)
    assert values["rc_share_code0"] == pytest.approx(0.2235, abs=0.001)
    assert values["rc_share_code63"] == pytest.approx(0.0821, abs=0.001)


@pytest.mark.parametrize("picoseconds", [5.0, -2.5])
def test_code_32_shift_against_channel_1(tmp_path, picoseconds):
    code, values = run(LINEAR)
    assert values["shift_code32_ps"] == pytest.approx(0, abs=0.01)
    # only code 32 moves, and in the direction of the later sample
    path = rewrite(tmp_path, lambda lines: move_code(lines, 32, picoseconds))
    code, values = run(path)
    assert code == 0
    assert values["shift_code32_ps"] == pytest.approx(picoseconds, abs=0.01)
    path = rewrite(tmp_path, lambda lines: move_code(lines, 31, picoseconds))
    code, values = run(path)
    assert values["shift_code32_ps"] == pytest.approx(0, abs=0.01)


def test_pedestal_cancels(tmp_path):
    # a common offset on channel 2 in both ramps is pedestal, not skew
    def shift_all(lines):
        out = []
        for line in lines:
            fields = line.split()
            if fields[0] == "ch2":
                fields[3] = f"{float(fields[3]) + 0.004:.9g}"
            out.append(" ".join(fields))
        return out
    code, values = run(rewrite(tmp_path, shift_all))
    assert code == 0
    assert values["shift_low_ps"] == pytest.approx(-96, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(3, abs=0.001)


def test_bench_subset_with_sloped_pedestal(tmp_path):
    # the bench runs five calibration offsets and falling ramps at the ends
    # only; a pedestal linear in the code must still cancel
    def subset(lines):
        out = []
        for line in lines:
            fields = line.split()
            if fields[0] == "cal" and fields[2] in ("-50", "50"):
                continue
            if fields[0] == "ch2":
                c, direction = int(fields[1]), float(fields[2])
                if direction < 0 and c not in (0, 63):
                    continue
                fields[3] = f"{float(fields[3]) + 0.002 + 0.0001*c:.9g}"
            out.append(" ".join(fields))
        return out
    path = rewrite(tmp_path, subset)
    assert sum(line.startswith("cal 1 ") for line in path.read_text().splitlines()) == 5
    code, values = run(path)
    assert code == 0
    assert values["shift_low_ps"] == pytest.approx(-96, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(3, abs=0.001)
    assert values["step_min_ps"] == pytest.approx(3, abs=0.001)


def test_reversed_curve_is_not_monotonic(tmp_path):
    # a higher code sampling earlier gives negative steps
    def reverse(lines):
        out = []
        for line in lines:
            fields = line.split()
            if fields[0] == "ch2":
                c, direction = int(fields[1]), float(fields[2])
                moved = -2*3.0*(c - 32)*0.0003*direction
                fields[3] = f"{float(fields[3]) + moved:.9g}"
            out.append(" ".join(fields))
        return out
    code, values = run(rewrite(tmp_path, reverse))
    assert code == 0
    assert values["step_max_ps"] == pytest.approx(-3, abs=0.001)
    assert values["step_min_ps"] == pytest.approx(-3, abs=0.001)
    assert values["shift_low_ps"] == pytest.approx(-93, abs=0.01)
    assert values["shift_high_ps"] == pytest.approx(96, abs=0.01)
    assert "step_ratio" not in values
    assert "rc_share_code0" not in values


# ----------------------------------------------------------------------------
# Worst picks, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(6.0, -4.0), (-4.0, 6.0)])
def test_largest_and_smallest_step(tmp_path, first, second):
    # one odd step at code 5 and another at code 50, in both orders
    def bend(lines):
        for c in range(5, 64):
            lines = move_code(lines, c, first)
        for c in range(50, 64):
            lines = move_code(lines, c, second)
        return lines
    code, values = run(rewrite(tmp_path, bend))
    assert code == 0
    assert values["step_max_ps"] == pytest.approx(9, abs=0.01)
    assert values["step_min_ps"] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("where", ["first", "last"])
def test_vgs_maximum_found_anywhere(tmp_path, where):
    def raise_one(lines):
        out = list(lines)
        index = [i for i, line in enumerate(out) if line.startswith("vgs")]
        i = index[0] if where == "first" else index[-1]
        out[i] = "vgs 1 1.2 1.2 1.2 1.75" if where == "first" else "vgs 2 1.77 1.2 1.2 1.2"
        return out
    code, values = run(rewrite(tmp_path, raise_one))
    assert code == 0
    assert values["vgs_max_v"] == pytest.approx(1.75 if where == "first" else 1.77)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def expect_failure(path):
    code, values = run(path)
    assert code != 0
    assert values == {}


def test_missing_file(tmp_path):
    expect_failure(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["ramp_skew_garbled.txt", "ramp_skew_badnumber.txt"])
def test_garbled_input(name):
    expect_failure(CASES / name)


def test_missing_code(tmp_path):
    expect_failure(rewrite(tmp_path, lambda lines: [l for l in lines if not l.startswith("ch2 17 1 ")]))


def test_empty_file(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("")
    expect_failure(path)


def test_outside_calibration(tmp_path):
    expect_failure(rewrite(tmp_path, lambda lines: move_code(lines, 63, 400.0)))


def test_calibration_not_monotonic(tmp_path):
    expect_failure(rewrite(tmp_path, lambda lines: [
        "cal 1 100 -0.70" if l.startswith("cal 1 100 ") else l for l in lines]))

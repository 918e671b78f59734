# ============================================================================
# test_bisect_trip.py   Tests of the bisection trip point
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bisect_trip.py"


def bisection(trip, low=-0.02, high=0.02, halvings=8):
    """The runs of the bench's bisection for a comparator that trips at trip volts."""
    runs = [(low, int(low > trip)), (high, int(high > trip))]
    for _ in range(halvings):
        level = (low + high)/2
        decision = int(level > trip)
        runs.append((level, decision))
        low, high = (low, level) if decision else (level, high)
    return runs, (low + high)/2


def write(path, runs, common=0.031):
    path.write_text("".join(f"trip {level:.9g} {decision} {common}\n" for level, decision in runs))


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return done, values


@pytest.mark.parametrize("trip", [3.7e-3, -3.7e-3, 0.05e-3])
def test_known_trip_point(tmp_path, trip):
    runs, middle = bisection(trip)
    write(tmp_path / "trip.txt", runs)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["offset_mv"] == pytest.approx(middle*1e3, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(trip*1e3, abs=0.08)
    assert values["common_mode_v"] == pytest.approx(0.031)


def test_order_of_runs_does_not_matter(tmp_path):
    runs, middle = bisection(2.2e-3)
    shuffled = runs[:]
    random.Random(5).shuffle(shuffled)
    for order in (runs, shuffled, runs[::-1]):
        write(tmp_path / "trip.txt", order)
        done, values = run(tmp_path / "trip.txt")
        assert values["offset_mv"] == pytest.approx(middle*1e3, abs=1e-4)


@pytest.mark.parametrize("runs, says", [
    ([(-0.02, 0), (0.02, 1), (0.0, 2)], "undecided"),
    ([(-0.02, 1), (0.02, 1), (0.0, 1)], "do not bracket"),
    ([(-0.02, 0), (0.02, 1), (0.0, 1), (0.01, 0)], "decided low"),
    ([(-0.02, 0), (0.02, 1)], "3 or more"),
])
def test_inconsistent_runs_fail(tmp_path, runs, says):
    write(tmp_path / "trip.txt", runs)
    done, _ = run(tmp_path / "trip.txt")
    assert done.returncode == 1
    assert says in done.stderr


@pytest.mark.parametrize("text", ["trip 0.01 1\n", "trip 0.01 x 0.03\n", "held 0.01 1 0.03\n",
                                  "trip 0.01 3 0.03\n", "trip nan 1 0.03\n"])
def test_garbled_lines_fail(tmp_path, text):
    runs, _ = bisection(1e-3)
    write(tmp_path / "trip.txt", runs)
    with open(tmp_path / "trip.txt", "a") as stream:
        stream.write(text)
    done, _ = run(tmp_path / "trip.txt")
    assert done.returncode == 1


def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path)
    assert done.returncode == 1
    assert "cannot read" in done.stderr

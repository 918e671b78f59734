# ============================================================================
# test_model.py   Tests of the real-number model in Icarus
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
LINEAR = CASES / "model_linear.txt"
CURVE = CASES / "model_curve.txt"
SOURCES = {
    "tb_model": ["almtic_model.sv", "almtic_clocks.sv", "../tests/model/tb_model.sv"],
    "search_top": ["plusargs_pkg.sv", "trim_search.sv", "almtic_model.sv", "almtic_clocks.sv", "search_top.sv"],
    "image_top": ["plusargs_pkg.sv", "almtic_model.sv", "almtic_clocks.sv", "image_top.sv"],
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    programs = {}
    for top, files in SOURCES.items():
        programs[top] = folder / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(programs[top]),
                        *[str(MODEL / name) for name in files]], check=True)
    return programs


def run(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=300)


def rewrite(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(change(LINEAR.read_text()))
    return path


# ----------------------------------------------------------------------------
# Timing, conversion and instant
# ----------------------------------------------------------------------------

def test_model_bench_has_no_failures(compiled):
    done = run(compiled["tb_model"], f"+params={LINEAR}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^failures = 0$", done.stdout, re.M), done.stdout
    assert int(re.search(r"^words = (\d+)$", done.stdout, re.M)[1]) > 1000


def test_instant_follows_the_fit(compiled):
    values = dict(line.split() for line in CURVE.read_text().splitlines() if line and not line.startswith("#"))
    fit = {name: float(values[name]) for name in
           ("instant_t0_ps", "instant_ramp_ps_per_v", "instant_rc_ps_v", "instant_vth_v")}
    done = run(compiled["tb_model"], f"+params={CURVE}", "+tau_only")
    assert done.returncode == 0
    printed = {int(code): float(value) for code, value in re.findall(r"^tau2 (\d+) = (\S+)$", done.stdout, re.M)}
    assert sorted(printed) == list(range(64))
    for code, value in printed.items():
        volts = float(values[f"vctrl2_v_{code:02d}"])
        expected = (fit["instant_t0_ps"] + fit["instant_ramp_ps_per_v"] * volts
                    + fit["instant_rc_ps_v"] / (volts - fit["instant_vth_v"]))
        assert value == pytest.approx(expected, abs=1e-5)
    assert printed[63] - printed[62] < printed[1] - printed[0]


# ----------------------------------------------------------------------------
# Parameter file errors
# ----------------------------------------------------------------------------

BAD_FILES = {
    "missing name": lambda text: re.sub(r"^vctrl2_v_17 .*\n", "", text, flags=re.M),
    "unknown name": lambda text: text + "vctrl3_v 1.0\n",
    "garbled value": lambda text: text.replace("445.0", "445.0.1"),
    "no value": lambda text: re.sub(r"^offset_lsb .*$", "offset_lsb", text, flags=re.M),
    "two values": lambda text: re.sub(r"^offset_lsb .*$", "offset_lsb 0.0 1.0", text, flags=re.M),
    "given twice": lambda text: text + "instant_vth_v 0.9\n",
    "below vth": lambda text: re.sub(r"^instant_vth_v .*$", "instant_vth_v 1.3", text, flags=re.M),
    "zero gain": lambda text: text.replace("445.0", "0.0"),
}


@pytest.mark.parametrize("fault", sorted(BAD_FILES))
def test_bad_parameter_file_stops_every_top(compiled, tmp_path, fault):
    path = rewrite(tmp_path, BAD_FILES[fault])
    for top in ("tb_model", "search_top"):
        done = run(compiled[top], f"+params={path}")
        assert done.returncode != 0
        assert "FATAL" in done.stdout + done.stderr
        assert "code =" not in done.stdout


def test_comments_and_blank_lines_are_read(compiled, tmp_path):
    path = rewrite(tmp_path, lambda text: text.replace("445.0", "445.0   # LSB a volt\n\n"))
    assert run(compiled["tb_model"], f"+params={path}", "+tau_only").returncode == 0


def test_missing_parameter_file_stops_every_top(compiled, tmp_path):
    for top in compiled:
        done = run(compiled[top], f"+params={tmp_path / 'none.txt'}", f"+out={tmp_path / 'codes.txt'}")
        assert done.returncode != 0
        assert "cannot open" in done.stdout + done.stderr


def test_garbled_plusargs_stop_the_tops(compiled, tmp_path):
    assert run(compiled["search_top"], f"+params={LINEAR}", "+skew_ps=5O").returncode != 0
    assert run(compiled["search_top"]).returncode != 0
    for arguments in (["+samples=1000.5"], ["+code=64"], ["+residual_ps=1", "+skew_ps=2"], []):
        done = run(compiled["image_top"], f"+params={LINEAR}", *arguments,
                   *([] if not arguments else [f"+out={tmp_path / 'codes.txt'}"]))
        assert done.returncode != 0
    assert not (tmp_path / "codes.txt").exists()

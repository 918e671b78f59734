# ============================================================================
# test_device_stress.py   Tests of the bootsw device stress measurement
# ============================================================================

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "device_stress.py"
CASES = ROOT / "tests" / "cases" / "stress"

TIME = np.arange(0, 10.01, 0.5)*1e-9
HIGH, LOW, SUPPLY = 1.15, 0.05, 1.8


def waves(peak=3.4, dip=0.3, hold_high=HIGH, hold_low=LOW):
    """Nets of a run with a known answer.

    Switch xs1p's gate peaks at 3 ns, which gives MN its gate-drain stress
    (peak - HIGH + 0.1). Switch xs1n's nodes a and c dip below ground at
    5 ns, which gives MP its drain-source stress (SUPPLY + dip) and
    forward-biases MN's bulk-drain junction by dip. The clock rises at 2 ns
    and falls at 7 ns.
    """
    at = lambda ns: np.abs(TIME - ns*1e-9) < 1e-12
    clock = np.where((TIME >= 2e-9) & (TIME < 7e-9), SUPPLY, 0.0)
    inp = np.where(TIME < 6e-9, HIGH, hold_high)
    inn = np.where(TIME < 6e-9, LOW, hold_low)
    gate_p = np.where(at(3), peak, inp)
    node_n = np.where(at(5), -dip, inn)
    return {
        "time": TIME,
        "v(clk)": clock,
        "v(inp)": inp,
        "v(inn)": inn,
        "v(supply)": np.full_like(TIME, SUPPLY),
        "v(outp)": inp,
        "v(outn)": inn,
        "v(ctl)": np.full_like(TIME, 1.3),
        "i(vsupply)": np.zeros_like(TIME),
        "v(xsampler.xs1p_g)": gate_p,
        "v(xsampler.xs1p_a)": inp - 0.1,
        "v(xsampler.xs1p_c)": np.full_like(TIME, 1.7),
        "v(xsampler.xs1p_w)": np.full_like(TIME, SUPPLY),
        "v(xsampler.xs1n.g)": inn,
        "v(xsampler.xs1n.a)": node_n,
        "v(xsampler.xs1n.c)": np.where(at(5), -dip, SUPPLY),
        "v(xsampler.xs1n.w)": np.full_like(TIME, SUPPLY),
    }


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage"
             for name in names]
    header = ("Title: stress test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\t{kind}\n" for index, (name, kind) in enumerate(zip(names, kinds))))
    if binary:
        body = b"Binary:\n" + struct.pack(f"<{table.size}d", *table.ravel())
    else:
        body = ("Values:\n" + "".join(
            f" {point}\t" + "\n\t".join(f"{value:.12e}" for value in row) + "\n\n"
            for point, row in enumerate(table))).encode()
    path.write_bytes(header.encode() + body)


def run(folder, *raw, netlist=CASES / "switch.spice", deck=CASES / "deck.sp", span=1.0, more=()):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *raw, "--folder", str(folder), "--netlist", str(netlist),
         "--cell", "switch", "--sampler", str(CASES / "pair.spice"), "--parent", "pair",
         "--deck", str(deck), "--span", str(span), *more],
        capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return done, values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_known_answer(tmp_path, binary):
    write_raw(tmp_path / "stress_a.raw", waves(), binary)
    done, values = run(tmp_path, "stress_*.raw")
    assert done.returncode == 0, done.stderr
    assert values["stress_max_v"] == pytest.approx(2.35, abs=1e-9)
    assert values["junction_forward_v"] == pytest.approx(0.3, abs=1e-9)
    assert "stress worst: MN gate-drain 2.350 V in xs1p, stress_a.raw at 3.000 ns" in done.stdout
    assert "junction worst: MN bulk-drain 0.300 V in xs1n, stress_a.raw at 5.000 ns" in done.stdout
    assert "track starts at inputs 0.050 to 1.150 V" in done.stdout
    assert "not judged against the 1.8 V rating: MT" in done.stdout
    table = (tmp_path / "stress.txt").read_text()
    assert "xs1n      MP        drain-source    2.1000" in table


def test_worst_in_both_orders(tmp_path):
    # the gate peak loses to the dip once it is the smaller
    write_raw(tmp_path / "stress_a.raw", waves(peak=2.9, dip=0.5))
    done, values = run(tmp_path, "stress_a.raw")
    assert done.returncode == 0, done.stderr
    assert values["stress_max_v"] == pytest.approx(2.3, abs=1e-9)
    assert "stress worst: MP drain-source 2.300 V in xs1n" in done.stdout
    assert values["junction_forward_v"] == pytest.approx(0.5, abs=1e-9)


def test_worst_over_files_in_both_orders(tmp_path):
    write_raw(tmp_path / "stress_a.raw", waves(peak=3.65, dip=0.1))
    write_raw(tmp_path / "stress_b.raw", waves(peak=3.25, dip=0.2))
    done, values = run(tmp_path, "stress_a.raw", "stress_b.raw")
    assert values["stress_max_v"] == pytest.approx(2.6, abs=1e-9)
    assert values["junction_forward_v"] == pytest.approx(0.2, abs=1e-9)
    done, values = run(tmp_path, "stress_b.raw", "stress_a.raw")
    assert values["stress_max_v"] == pytest.approx(2.6, abs=1e-9)
    assert "stress_a.raw at 3.000 ns" in done.stdout
    assert "junction worst: MN bulk-drain 0.200 V in xs1n, stress_b.raw" in done.stdout


def test_reverse_bias_is_no_forward_bias(tmp_path):
    # a node above ground reverse-biases the junction, and the figure stays
    # at the zero-biased source-bulk junctions
    write_raw(tmp_path / "stress_a.raw", waves(dip=-0.4))
    done, values = run(tmp_path, "stress_a.raw")
    assert done.returncode == 0, done.stderr
    assert values["junction_forward_v"] == pytest.approx(0.0, abs=1e-9)


def test_pfet_well_below_its_source(tmp_path):
    vectors = waves()
    vectors["v(xsampler.xs1p_w)"] = np.where(np.abs(TIME - 8e-9) < 1e-12, -0.45, SUPPLY)
    write_raw(tmp_path / "stress_a.raw", vectors)
    done, values = run(tmp_path, "stress_a.raw")
    assert values["junction_forward_v"] == pytest.approx(SUPPLY + 0.45, abs=1e-9)
    assert "junction worst: MP bulk-source 2.250 V in xs1p, stress_a.raw at 8.000 ns" in done.stdout


def test_pfet_well_below_substrate(tmp_path):
    # MP with every terminal on its well, so that only the well junction biases
    netlist = tmp_path / "switch.spice"
    netlist.write_text((CASES / "switch.spice").read_text().replace("XMP c g vdda w", "XMP w g w w"))
    vectors = waves(dip=0.1)
    vectors["v(xsampler.xs1p_w)"] = np.where(np.abs(TIME - 8e-9) < 1e-12, -0.45, SUPPLY)
    write_raw(tmp_path / "stress_a.raw", vectors)
    done, values = run(tmp_path, "stress_a.raw", netlist=netlist)
    assert values["junction_forward_v"] == pytest.approx(0.45, abs=1e-9)
    assert "junction worst: MP well-substrate 0.450 V in xs1p" in done.stdout


def test_shrink_keeps_the_switch_nets_alone(tmp_path):
    path = tmp_path / "stress_a.raw"
    write_raw(path, waves())
    first = run(tmp_path, "stress_a.raw", more=["--shrink"])
    text = path.read_bytes()
    assert b"v(xsampler.xs1n.c)" in text and b"i(vsupply)" not in text and b"v(ctl)" not in text
    second = run(tmp_path, "stress_a.raw")
    assert first[0].stdout == second[0].stdout and first[1]["stress_max_v"] == pytest.approx(2.35)


# ----------------------------------------------------------------------------
# Coverage of both input ends
# ----------------------------------------------------------------------------

def test_hold_start_at_one_input_level_fails(tmp_path):
    write_raw(tmp_path / "stress_a.raw", waves(hold_high=0.6, hold_low=0.6))
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "hold starts only at inputs 0.600 to 0.600 V" in done.stderr


def test_no_clock_edge_fails(tmp_path):
    vectors = waves()
    vectors["v(clk)"] = np.zeros_like(TIME)
    write_raw(tmp_path / "stress_a.raw", vectors)
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "no track start" in done.stderr


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path, "stress_*.raw")
    assert done.returncode == 1
    assert "no file" in done.stderr


def test_missing_net_fails(tmp_path):
    vectors = waves()
    del vectors["v(xsampler.xs1n.w)"]
    write_raw(tmp_path / "stress_a.raw", vectors)
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "net w of xs1n" in done.stderr


def test_no_instance_probed_fails(tmp_path):
    vectors = {name: value for name, value in waves().items() if "xsampler" not in name}
    write_raw(tmp_path / "stress_a.raw", vectors)
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "no switch instance" in done.stderr


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "stress_a.raw"
    write_raw(path, waves())
    path.write_bytes(path.read_bytes()[:-8])
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "bytes of data" in done.stderr


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "stress_a.raw"
    write_raw(path, waves(), binary=False)
    path.write_text(path.read_text().replace("1.150000000000e+00", "1.15x", 1))
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_not_a_rawfile_fails(tmp_path):
    (tmp_path / "stress_a.raw").write_text("time v(clk)\n0 0\n")
    done, _ = run(tmp_path, "stress_a.raw")
    assert done.returncode == 1
    assert "not an ngspice rawfile" in done.stderr


def test_device_with_three_terminals_fails(tmp_path):
    netlist = tmp_path / "switch.spice"
    netlist.write_text((CASES / "switch.spice").read_text().replace("XMN a g vin vssa", "XMN a g vin"))
    write_raw(tmp_path / "stress_a.raw", waves())
    done, _ = run(tmp_path, "stress_a.raw", netlist=netlist)
    assert done.returncode == 1
    assert "XMN has 3 terminals" in done.stderr


def test_missing_bench_instance_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* bench without the pair\nvsupply supply 0 1.8\n.end\n")
    write_raw(tmp_path / "stress_a.raw", waves())
    done, _ = run(tmp_path, "stress_a.raw", deck=deck)
    assert done.returncode == 1
    assert "xsampler of pair found 0 times" in done.stderr

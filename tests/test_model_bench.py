# ============================================================================
# test_model_bench.py   Tests of the model bench's measurements
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench as mb  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Instant fit
# ----------------------------------------------------------------------------

def test_fit_recovers_a_known_curve():
    vctrl = np.array([1.206, 1.282, 1.359, 1.435, 1.512])
    shift = mb.instant(vctrl, -1500.0, 900.0, 60.0, 0.75)
    fit = mb.fit_instant(vctrl, shift, 0.75)
    assert fit["instant_vth_v"] == 0.75
    assert fit["instant_rc_ps_v"] == pytest.approx(60.0, rel=1e-6)
    assert fit["instant_ramp_ps_per_v"] == pytest.approx(900.0, rel=1e-6)
    assert fit["instant_t0_ps"] == pytest.approx(-1500.0, rel=1e-6)
    assert fit["fit_residual_ps"] < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_residual_is_the_largest_miss(sign):
    # a miss that no term of the fit can take up, largest at one point
    vctrl = np.array([1.206, 1.282, 1.359, 1.435, 1.512])
    basis = np.column_stack([np.ones(5), vctrl, 1/(vctrl - 0.75)])
    miss = np.array([0.3, -1.0, 0.2, 0.6, -0.4])
    miss -= basis @ np.linalg.lstsq(basis, miss, rcond=None)[0]
    miss *= sign*0.5/np.max(np.abs(miss))
    fit = mb.fit_instant(vctrl, mb.instant(vctrl, -1500.0, 900.0, 60.0, 0.75) + miss, 0.75)
    assert fit["fit_residual_ps"] == pytest.approx(0.5, abs=1e-9)
    assert fit["fit_rms_ps"] == pytest.approx(np.sqrt(np.mean(miss**2)), abs=1e-9)
    assert fit["instant_rc_ps_v"] == pytest.approx(60.0, rel=1e-6)


def test_fit_keeps_the_sign_of_the_slope():
    vctrl = np.array([1.2, 1.3, 1.4, 1.5, 1.6])
    fit = mb.fit_instant(vctrl, -400.0*vctrl, 0.6)
    assert fit["instant_ramp_ps_per_v"] < 0
    assert fit["fit_rms_ps"] < 0.01


def test_fit_refuses_repeated_vctrl():
    with pytest.raises(mb.BenchError):
        mb.fit_instant([1.36]*5, [0.0, 0.1, 0.2, 0.3, 0.4], 0.6)


def test_a_trim_dac_that_does_not_move_vctrl2_gives_a_flat_instant():
    # the Ron rows would refuse a threshold: every row at the same Vctrl
    ron = [(120.0, 1.1, 1.36)]*5
    fit, flat = mb.characterise([1.3600, 1.3601, 1.3600, 1.3602, 1.3601],
                                [0.2, 0.4, 0.3, 0.1, 0.5], ron)
    assert flat
    assert fit["instant_t0_ps"] == pytest.approx(0.3)
    assert fit["instant_ramp_ps_per_v"] == 0 and fit["instant_rc_ps_v"] == 0
    assert fit["fit_residual_ps"] == pytest.approx(0.2)
    codes = mb.instant(np.linspace(1.2, 1.5, 64), fit["instant_t0_ps"],
                       fit["instant_ramp_ps_per_v"], fit["instant_rc_ps_v"], fit["instant_vth_v"])
    assert np.allclose(codes, 0.3)


def test_a_moving_vctrl2_is_fitted_at_the_switch_threshold():
    vctrl = np.array([1.206, 1.282, 1.359, 1.435, 1.512])
    # 1/Ron = 0.01 (Vgs - 0.5), Vgs = Vctrl - 0.1: threshold 0.6 V of Vctrl
    ron = [(1/(0.01*(v - 0.1 - 0.5)), v - 0.1, v) for v in vctrl]
    fit, flat = mb.characterise(vctrl, mb.instant(vctrl, -1500.0, 900.0, 60.0, 0.6), ron)
    assert not flat
    assert fit["instant_vth_v"] == pytest.approx(0.6, abs=1e-9)
    assert fit["instant_ramp_ps_per_v"] == pytest.approx(900.0, rel=1e-6)


def test_a_span_of_twice_the_flat_limit_is_fitted_not_flattened():
    vctrl = 1.36 + 2*mb.FLAT_V*np.linspace(0, 1, 5)
    with pytest.raises(mb.BenchError):
        # the points are distinct, so the threshold is sought and refused here
        mb.characterise(vctrl, [0.0]*5, [(120.0, 1.1, v) for v in [1.36]*5])


def test_fit_refuses_a_threshold_in_the_window():
    vctrl = np.array([1.206, 1.282, 1.359, 1.435, 1.512])
    with pytest.raises(mb.BenchError):
        mb.fit_instant(vctrl, 900.0*vctrl, 1.15)


# ----------------------------------------------------------------------------
# Threshold from Ron
# ----------------------------------------------------------------------------

def ron_rows(vth=0.62, beta=0.09, slope=1.02, offset=0.03):
    control = np.array([1.22, 1.29, 1.36, 1.43, 1.49])
    gate = slope*control + offset
    return [(1/(beta*(g - vth)), g, c) for g, c in zip(gate, control)]


@pytest.mark.parametrize("vth", [0.62, 0.45])
def test_threshold_of_a_known_switch(vth):
    assert mb.threshold(ron_rows(vth=vth)) == pytest.approx((vth - 0.03)/1.02, abs=1e-9)


@pytest.mark.parametrize("rows", [ron_rows()[:1],
                                  [(-r, g, c) for r, g, c in ron_rows()],
                                  [(1/r, g, c) for r, g, c in ron_rows()],
                                  [(r, g, 1.3) for r, g, c in ron_rows()],
                                  [(r, g) for r, g, c in ron_rows()]])
def test_threshold_refuses_bad_rows(rows):
    with pytest.raises(mb.BenchError):
        mb.threshold(rows)


# ----------------------------------------------------------------------------
# Ron run and sweep
# ----------------------------------------------------------------------------

def ron_lines():
    return "".join(f"ron {point} {r} {g} {c}\n" for point, (r, g, c) in enumerate(ron_rows()))


def test_ron_points_of_a_known_run(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(ron_lines())
    assert np.allclose(mb.ron_points(path), ron_rows(), rtol=1e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ron 3", "ron 2"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ron 4")),
    lambda text: text.replace("ron 1 ", "ron 1 x"),
    lambda text: text + "ron 5 1 2\n",
    lambda text: text + "ron 5 nan 1.1 1.3\n",
    lambda text: text + "vgs 2 1.4 1.4 1.4 1.4\n"])
def test_ron_points_refuse_bad_runs(tmp_path, change):
    path = tmp_path / "held.txt"
    path.write_text(change(ron_lines()))
    with pytest.raises(mb.BenchError):
        mb.ron_points(path)


def test_ron_points_missing_file(tmp_path):
    with pytest.raises(OSError):
        mb.ron_points(tmp_path / "held.txt")


# rising calibration ramps read 0.9 mV less a ps of delay; pedestal 1 mV
HELD0, SLOPE, PEDESTAL1 = -0.24, -0.0009, 0.001


def sweep_lines(shifts, pedestal2=-0.002):
    lines = [f"cal 1 {offset} {HELD0 + SLOPE*offset}" for offset in (-200, -100, 0, 100, 200)]
    lines.append(f"cal -1 0 {-HELD0 + 2*PEDESTAL1}")
    for code, shift in enumerate(shifts):
        rise = HELD0 - SLOPE*shift + pedestal2 - PEDESTAL1
        lines.append(f"ch2 {code} 1 {rise} {1.22 + 0.0044*code}")
        if code in (0, 63):
            lines.append(f"ch2 {code} -1 {2*pedestal2 - rise} {1.22 + 0.0044*code}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign", [1, -1])
def test_sweep_curve_of_a_known_run(tmp_path, sign):
    shifts = sign*np.linspace(-80.0, 90.0, 64)
    path = tmp_path / "held.txt"
    path.write_text(sweep_lines(shifts))
    measure, shift = mb.sweep_curve(path)
    assert shift == pytest.approx(shifts, abs=1e-6)
    # the calibration it hands on reads a held voltage as its instant
    assert measure(HELD0 - SLOPE*10.0) - measure(HELD0) == pytest.approx(10.0, abs=1e-6)


def test_sweep_curve_needs_every_code(tmp_path):
    path = tmp_path / "held.txt"
    text = sweep_lines(np.zeros(64))
    path.write_text("\n".join(l for l in text.splitlines() if not l.startswith("ch2 17 ")) + "\n")
    with pytest.raises(mb.BenchError):
        mb.sweep_curve(path)


def test_sweep_curve_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(sweep_lines(np.zeros(64)).replace("ch2 5 1", "ch2 5 one"))
    with pytest.raises(mb.BenchError):
        mb.sweep_curve(path)


# ----------------------------------------------------------------------------
# Trim DAC table
# ----------------------------------------------------------------------------

def vctrl_lines(codes):
    return "".join(f"vctrl {c} 1.36 {1.22 + 0.0044*c:.5f} 1.36 {1.22 + 0.0044*c:.5f}\n" for c in codes)


def test_vctrl_table_reads_all_codes(tmp_path):
    path = tmp_path / "vctrl.txt"
    path.write_text(vctrl_lines(range(64)))
    table = mb.read_vctrl(path)
    assert table[63][1] == pytest.approx(1.22 + 0.0044*63)


@pytest.mark.parametrize("text", [vctrl_lines(range(63)),
                                  vctrl_lines(range(64)) + "vctrl 5 1 2 3 4\n",
                                  vctrl_lines(range(64)).replace("1.36", "x", 1),
                                  vctrl_lines(range(64)) + "held 1 2\n"])
def test_vctrl_table_refuses_bad_input(tmp_path, text):
    path = tmp_path / "vctrl.txt"
    path.write_text(text)
    with pytest.raises(mb.BenchError):
        mb.read_vctrl(path)


def test_vctrl_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        mb.read_vctrl(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Residual runs
# ----------------------------------------------------------------------------

# a ramp of 1 V/ns: a sample 1 ps late reads 1 mV higher
def measure(held):
    return np.asarray(held)*1e3


def residual_lines(code, skew, late_ps, pedestal1=0.002, pedestal2=-0.003):
    base = -0.24
    return (f"res {code} {skew} 1 1 {base + pedestal1}\n"
            f"res {code} {skew} 1 -1 {-base + pedestal1}\n"
            f"res {code} {skew} 2 1 {base + late_ps*1e-3 + pedestal2}\n"
            f"res {code} {skew} 2 -1 {-base - late_ps*1e-3 + pedestal2}\n")


def test_residual_of_a_late_and_an_early_channel(tmp_path):
    path = tmp_path / "residual.txt"
    path.write_text(residual_lines(15, 50, 4.0) + residual_lines(49, -50, -2.5))
    left = mb.residuals(path, measure)
    assert left[(15, 50.0)] == pytest.approx(4.0, abs=1e-6)
    assert left[(49, -50.0)] == pytest.approx(-2.5, abs=1e-6)


def test_residual_needs_all_four_ramps(tmp_path):
    path = tmp_path / "residual.txt"
    path.write_text("".join(residual_lines(15, 50, 4.0).splitlines(True)[:3]))
    with pytest.raises(mb.BenchError):
        mb.residuals(path, measure)


def test_residual_refuses_garbled_lines(tmp_path):
    path = tmp_path / "residual.txt"
    path.write_text(residual_lines(15, 50, 4.0).replace("-0.238", "nonsense"))
    with pytest.raises(mb.BenchError):
        mb.residuals(path, measure)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_agreement_takes_the_largest_difference_either_way():
    model = np.zeros(64)
    transistor = np.zeros(64)
    transistor[3], transistor[40] = 1.5, -2.5
    assert mb.agreement(model, transistor) == pytest.approx(2.5)
    transistor[3], transistor[40] = -2.5, 1.5
    assert mb.agreement(model, transistor) == pytest.approx(2.5)


def test_agreement_needs_64_codes():
    with pytest.raises(mb.BenchError):
        mb.agreement(np.zeros(63), np.zeros(63))


# ----------------------------------------------------------------------------
# Channel gain and offset
# ----------------------------------------------------------------------------

def gain_values(level_a, level_b):
    return {"inp_a": 0.6 + level_a/2, "inn_a": 0.6 - level_a/2,
            "inp_b": 0.6 + level_b/2, "inn_b": 0.6 - level_b/2}


def test_channel_gain_and_offset_of_a_known_channel():
    lsb = mb.fine_gain.LSB
    gain, offset = 0.97/lsb, 3.25
    values = gain_values(0.9, -0.9)
    fine = {level: 511 + offset + gain*v for level, v in (("a", 0.9), ("b", -0.9))}
    results = []
    for index, level in enumerate("ab"):
        code = int(fine[level]) & ~1
        values[f"top1p_{level}"] = (fine[level] - code)*lsb
        values[f"top1n_{level}"] = 0.0
        results.append((1e-7*(index + 1), 1, code))
    found_gain, found_offset = mb.channel_gain(results, values)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_offset == pytest.approx(offset, abs=1e-6)


def test_channel_gain_needs_two_results():
    with pytest.raises(mb.BenchError):
        mb.channel_gain([(1e-7, 1, 512), (2e-7, 2, 100)], gain_values(0.9, -0.9))


# ----------------------------------------------------------------------------
# Deck composition and parameter file
# ----------------------------------------------------------------------------

def test_compose_renames_extracted_nets_and_replaces_once(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.csparam code = -1\nlet g = v(xsampler.xs2p.g)\n.include $ROOT/x\n"
                    ".include $ROOT/bench/fixture.spice\n")
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "fixture.spice").write_text(".nodeset v(xsampler.xs1n.cb)=0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sampler a b\nX0 a xs1p_g b b nfet\n.ends\n")
    path = mb.compose("deck.sp", str(tmp_path / "run"), "/h.spice", str(cells), str(tmp_path),
                      [(".csparam code = -1", ".csparam code = 17")])
    text = open(path).read()
    assert text.splitlines()[:3] == ["title", ".include /h.spice", f".include {cells}"]
    assert ".csparam code = 17" in text
    assert "v(xsampler.xs2p_g)" in text
    assert ".nodeset v(xsampler.xs1n_cb)=0" in text and "fixture.spice" not in text
    assert f".include {tmp_path}/x" in text
    with pytest.raises(mb.BenchError):
        mb.compose("deck.sp", str(tmp_path / "run"), "/h.spice", str(cells), str(tmp_path),
                   [(".csparam other = -1", "")])


def test_compose_keeps_schematic_names(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nlet g = v(xsampler.xs2p.g)\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sampler a b\nxs1p a b bootsw\n.ends\n")
    path = mb.compose("deck.sp", str(tmp_path / "run"), "/h.spice", str(cells), str(tmp_path))
    assert "v(xsampler.xs2p.g)" in open(path).read()


def test_parameter_file_lists_every_name(tmp_path):
    values = {name: 1.0 for name in mb.PARAMETERS}
    path = tmp_path / "model.params"
    mb.write_params(path, values, [1.2 + 0.004*c for c in range(64)], "tt")
    names = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert names[:len(mb.PARAMETERS)] == mb.PARAMETERS
    assert names[-1] == "vctrl2_v_63" and len(names) == len(mb.PARAMETERS) + 64
    del values["noise_v_rms"]
    with pytest.raises(mb.BenchError):
        mb.write_params(path, values, [1.2]*64, "tt")


def test_search_output_must_be_complete(tmp_path, monkeypatch):
    monkeypatch.setattr(mb, "vvp", lambda *args: "code = 17\nstatus = ok\n")
    with pytest.raises(mb.BenchError):
        mb.search("search.vvp", "model.params", 50.0, str(tmp_path))
    monkeypatch.setattr(mb, "vvp", lambda *args: "code = 17\nstatus = ok\nshift_ps = -1.25\n")
    assert mb.search("search.vvp", "model.params", 50.0, str(tmp_path)) == (17, "ok", -1.25)

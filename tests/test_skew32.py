# ============================================================================
# test_skew32.py   Tests of the device-group mask of the skew bench
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import skew32  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def mapping():
    return skew32.sampler_map(os.path.join(CASES, "skew_sampler.spice"),
                              os.path.join(CASES, "skew_leaves"))


@pytest.fixture
def extracted():
    with open(os.path.join(CASES, "skew_extracted.spice")) as stream:
        return stream.read()


def masked_devices(text):
    return {line.split()[0] for line in text.split("\n") if "mult=1e12" in line}


def test_every_schematic_device_is_mapped(mapping):
    assert sorted(set(mapping.values())) == [("bootsw", "CB"), ("bootsw", "MI1P"), ("bootsw", "MS")]
    assert len(mapping) == 6


def test_the_switch_group_keeps_every_finger_of_both_switches(mapping, extracted):
    text = skew32.mask(extracted, "switch", mapping)
    assert masked_devices(text) == {"X0", "X3", "X5", "X6", "XM1"}


def test_the_clock_group_keeps_the_inverters_and_masks_the_buffers(mapping, extracted):
    text = skew32.mask(extracted, "clock", mapping)
    assert masked_devices(text) == {"X1", "X2", "X4", "X5", "X6", "XM1"}
    assert "mult=1 m=1" not in [l for l in text.split("\n") if l.startswith("XM1")][0]


def test_the_buffers_group_keeps_the_trim_dac_alone(mapping, extracted):
    text = skew32.mask(extracted, "buffers", mapping)
    assert masked_devices(text) == {"X0", "X1", "X2", "X3", "X4", "X5", "X6"}


def test_all_masks_nothing(mapping, extracted):
    assert masked_devices(skew32.mask(extracted, "all", mapping)) == set()


def test_an_extracted_device_with_no_schematic_twin_fails(mapping, extracted):
    text = extracted.replace("X4 top2 xs2p_ckb vinp", "X4 top2 xs2p_ckb top1")
    with pytest.raises(skew32.GroupError):
        skew32.mask(text, "switch", mapping)


def test_a_schematic_device_with_no_extracted_twin_fails(mapping, extracted):
    text = extracted.replace("X6 vssa xs2p_ckb sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n", "")
    with pytest.raises(skew32.GroupError):
        skew32.mask(text, "switch", mapping)


def test_an_unknown_group_fails(mapping, extracted):
    with pytest.raises(skew32.GroupError):
        skew32.mask(extracted, "nokit", mapping)


def test_a_shorted_dummy_is_left_alone(mapping, extracted):
    text = extracted.replace("C0 top1 vssa 1f", "X9 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1\nC0 top1 vssa 1f")
    assert "X9" not in masked_devices(skew32.mask(text, "switch", mapping))


# ----------------------------------------------------------------------------
# Two-point calibration
# ----------------------------------------------------------------------------

def linear_cal(slope_v_per_ps, middle_v=0.01):
    return [[1, -100.0, middle_v - 100*slope_v_per_ps], [1, 100.0, middle_v + 100*slope_v_per_ps]]


def test_a_held_voltage_one_ps_of_slope_above_the_middle_reads_one_ps_early():
    measure = skew32.secant(linear_cal(0.5e-3))
    assert measure(0.01 + 0.5e-3) == pytest.approx(-1.0, abs=1e-9)
    assert measure(0.01 - 1.5e-3) == pytest.approx(3.0, abs=1e-9)


def test_twice_the_slope_halves_the_instant():
    assert skew32.secant(linear_cal(1e-3))(0.011) == pytest.approx(-1.0, abs=1e-9)
    assert skew32.secant(linear_cal(0.5e-3))(0.011) == pytest.approx(-2.0, abs=1e-9)


def test_the_ramps_in_either_order_give_the_same_instant():
    cal = linear_cal(0.5e-3)
    assert skew32.secant(cal[::-1])(0.0105) == pytest.approx(skew32.secant(cal)(0.0105))


def test_a_missing_ramp_fails():
    with pytest.raises(skew32.ramp_skew.InputError):
        skew32.secant(linear_cal(0.5e-3)[:1])


def test_a_ramp_at_another_offset_fails():
    cal = linear_cal(0.5e-3) + [[1, 0.0, 0.01]]
    with pytest.raises(skew32.ramp_skew.InputError):
        skew32.secant(cal)


def test_a_falling_ramp_is_not_taken_for_a_rising_one():
    cal = [[1, -100.0, 0.0], [-1, 100.0, 0.1]]
    with pytest.raises(skew32.ramp_skew.InputError):
        skew32.secant(cal)


def test_a_flat_calibration_fails():
    with pytest.raises(skew32.ramp_skew.InputError):
        skew32.secant(linear_cal(0.0))

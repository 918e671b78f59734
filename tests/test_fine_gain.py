# ============================================================================
# test_fine_gain.py   Tests of the fine-code gain measurement
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import fine_gain  # noqa: E402

LSB = fine_gain.LSB


def convert(volts, gain=1.0, offset_lsb=0.0):
    """An ideal monotonic SAR: nine switched decisions, residue, and a tenth decision with an offset."""
    residue = volts * gain / LSB
    code = 0
    for bit in range(9, 0, -1):
        high = residue > 0
        code |= high << bit
        residue -= (1 if high else -1) * 2 ** (bit - 1)
    code |= (residue + offset_lsb > 0)
    return code, residue * LSB


# ----------------------------------------------------------------------------
# Fine code
# ----------------------------------------------------------------------------

def test_fine_code_continuous_across_last_bit():
    above = convert(0.1 * LSB + 3 * LSB)
    below = convert(-0.1 * LSB + 3 * LSB)
    assert above[0] & 1 != below[0] & 1
    assert fine_gain.fine_code(*above) - fine_gain.fine_code(*below) == pytest.approx(0.2, abs=1e-9)


def test_comparator_offset_leaves_fine_code_alone():
    for volts in (0.33, -0.71, 0.9 * LSB):
        assert fine_gain.fine_code(*convert(volts, offset_lsb=0.45)) == pytest.approx(
            fine_gain.fine_code(*convert(volts, offset_lsb=-0.45)), abs=1e-9)


def test_fine_code_tracks_input_in_lsb():
    assert fine_gain.fine_code(*convert(100.25 * LSB)) - fine_gain.fine_code(*convert(-50.5 * LSB)) == pytest.approx(150.75)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        fine_gain.fine_code(1024, 0.0)


# ----------------------------------------------------------------------------
# Gain and mismatch
# ----------------------------------------------------------------------------

def run(gain1, gain2, offset1=0.3, offset2=-0.3, unused=0.7):
    level_a, level_b = 0.9168, -0.9168
    results, values = [], {"level_a_v": level_a, "level_b_v": level_b}
    sequences = {1: (("a", level_a), ("x", unused), ("b", level_b)), 2: (("a", level_a), ("b", level_b))}
    for channel, gain, offset, start in ((1, gain1, offset1, 0), (2, gain2, offset2, 50)):
        for index, (level, volts) in enumerate(sequences[channel]):
            code, residue = convert(volts, gain, offset)
            results.append((start + 100 * index, channel, code))
            values[f"top{channel}p_{level}"] = 0.3 + residue / 2
            values[f"top{channel}n_{level}"] = 0.3 - residue / 2
    return fine_gain.figures(results, values)


def test_gain_mismatch_magnitude_in_both_orders():
    assert run(1.0, 1.002)[2] == pytest.approx(0.2, rel=1e-6)
    assert run(1.002, 1.0)[2] == pytest.approx(100 * (1 - 1 / 1.002), rel=1e-6)


def test_equal_gains_with_different_offsets_match():
    assert run(0.998, 0.998, 0.49, -0.49)[2] == pytest.approx(0.0, abs=1e-6)


def test_gains_are_near_one_and_positive():
    gain1, gain2, _ = run(0.99, 1.01)
    assert gain1 == pytest.approx(0.99, rel=1e-6) and gain2 == pytest.approx(1.01, rel=1e-6)


def test_swapped_levels_give_negative_gain_and_fail():
    with pytest.raises(ValueError):
        fine_gain.mismatch_pct(-1.0, 1.0)


def test_channel_1_uses_its_first_and_third_results():
    # the middle result of channel 1 sees the input step and must not move the figure
    assert run(1.0, 1.001)[2] == pytest.approx(0.1, rel=1e-6)
    assert run(1.0, 1.001, unused=-0.5)[2] == pytest.approx(0.1, rel=1e-6)


def test_missing_third_result_fails():
    results = [(0, 1, 10), (100, 1, 20), (50, 2, 10), (150, 2, 20)]
    with pytest.raises(ValueError):
        fine_gain.figures(results, {})


# ----------------------------------------------------------------------------
# Channel offsets
# ----------------------------------------------------------------------------

def offset_run(shift1, shift2, gain1=1.0, gain2=1.002, comparator=0.4):
    """Channels with an input offset of shift LSB, read through offsets()."""
    level_a, level_b = 0.9168, -0.9168
    results, values = [], {"level_a_v": level_a, "level_b_v": level_b}
    sequences = {1: (("a", level_a), ("x", 0.2), ("b", level_b)), 2: (("a", level_a), ("b", level_b))}
    for channel, gain, shift, start in ((1, gain1, shift1, 0), (2, gain2, shift2, 50)):
        for index, (level, volts) in enumerate(sequences[channel]):
            code, residue = convert(volts + shift * LSB, gain, comparator)
            results.append((start + 100 * index, channel, code))
            values[f"top{channel}p_{level}"] = 0.3 + residue / 2
            values[f"top{channel}n_{level}"] = 0.3 - residue / 2
    return fine_gain.offsets(results, values)


def test_offsets_in_output_lsb_in_both_orders():
    first, second = offset_run(2.5, -1.25)
    assert first == pytest.approx(2.5, abs=1e-6)
    assert second == pytest.approx(-1.25 * 1.002, abs=1e-6)
    first, second = offset_run(-1.25, 2.5, gain1=1.002, gain2=1.0)
    assert first == pytest.approx(-1.25 * 1.002, abs=1e-6)
    assert second == pytest.approx(2.5, abs=1e-6)


def test_zero_input_offset_reads_zero_whatever_the_comparator():
    for comparator in (-0.45, 0.45):
        assert offset_run(0.0, 0.0, comparator=comparator) == pytest.approx((0.0, 0.0), abs=1e-6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_log_with_missing_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("top1p_a = 0.3\ninp_a = 1.05\n")
    with pytest.raises(ValueError):
        fine_gain.read_log(str(log))


def test_log_with_failed_measure_fails(tmp_path):
    names = ["top1p_a", "top1n_a", "top2p_a", "top2n_a", "top1p_b", "top1n_b", "top2p_b", "top2n_b",
             "inp_a", "inn_a", "inp_b", "inn_b"]
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = 0.25\n" for name in names[1:]) + "top1p_a = failed\n")
    with pytest.raises(ValueError):
        fine_gain.read_log(str(log))


def test_missing_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "fine_gain.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "mismatch_pct" not in done.stdout


def test_log_levels_are_input_differences(tmp_path):
    names = ["top1p_a", "top1n_a", "top2p_a", "top2n_a", "top1p_b", "top1n_b", "top2p_b", "top2n_b"]
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = 0.25\n" for name in names)
                   + "inp_a = 1.05\ninn_a = 0.15\ninp_b = 0.2\ninn_b = 1.1\n")
    values = fine_gain.read_log(str(log))
    assert values["level_a_v"] == pytest.approx(0.9) and values["level_b_v"] == pytest.approx(-0.9)

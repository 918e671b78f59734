# ============================================================================
# test_image.py   Tests of the interleaving image measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import image  # noqa: E402
import model_codes  # noqa: E402

SCRIPT = ROOT / "scripts" / "image.py"
CASES = ROOT / "tests" / "cases"
COUNT = 4096
BIN = 1987
RATE = 20e6


def record(gain2=0.0, gain1=0.0, skew2_s=0.0, count=COUNT, bin_=BIN, amplitude=450.0, phase=0.4):
    """Interleaved samples from channel 1, each channel with its own gain and instant."""
    n = np.arange(count)
    channel2 = n % 2 == 1
    times = n / RATE + np.where(channel2, skew2_s, 0.0)
    gains = 1 + np.where(channel2, gain2, gain1)
    return 512 + amplitude * gains * np.sin(2 * np.pi * bin_ / count * RATE * times + phase)


def write(tmp_path, values):
    path = tmp_path / "codes.txt"
    path.write_text("# test record\n" + "".join(f"{int(v)}\n" for v in np.floor(values)))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mismatch", [0.0015, 0.01])
def test_gain_mismatch_gives_half_of_it(mismatch):
    assert image.image_dbc(record(gain2=mismatch)) == pytest.approx(20 * np.log10(mismatch / 2), abs=0.1)


def test_skew_image_is_half_the_phase_step():
    skew = 6e-12
    frequency = BIN / COUNT * RATE
    expected = 20 * np.log10(2 * np.pi * frequency * skew / 2)
    assert image.image_dbc(record(skew2_s=skew)) == pytest.approx(expected, abs=0.1)


def test_gain_and_skew_add_in_power():
    frequency = BIN / COUNT * RATE
    expected = 10 * np.log10((0.0015 / 2) ** 2 + (np.pi * frequency * 6e-12) ** 2)
    assert image.image_dbc(record(gain2=0.0015, skew2_s=6e-12)) == pytest.approx(expected, abs=0.1)


def test_swapped_channels_give_the_same_image():
    # the mismatch on channel 1 instead, and a record that starts on channel 2
    one = image.image_dbc(record(gain1=0.004))
    two = image.image_dbc(record(gain2=0.004))
    late_start = image.image_dbc(np.roll(record(gain2=0.004), -1))
    assert one == pytest.approx(two, abs=0.05)
    assert late_start == pytest.approx(two, abs=0.05)


def test_unequal_mismatches_in_both_orders():
    small, large = image.image_dbc(record(gain2=0.002)), image.image_dbc(record(gain2=0.008))
    assert large - small == pytest.approx(20 * np.log10(4), abs=0.1)
    assert image.image_dbc(record(gain1=0.008)) - image.image_dbc(record(gain1=0.002)) == pytest.approx(
        20 * np.log10(4), abs=0.1)


def test_given_bin_reads_the_other_tone(tmp_path):
    # a small tone in bin 501 with a spur 40 dB down in its image bin
    n = np.arange(COUNT)
    values = (record(amplitude=350.0) + 100 * np.sin(2 * np.pi * 501 * n / COUNT)
              + 1.0 * np.sin(2 * np.pi * 1547 * n / COUNT))
    assert image.image_dbc(values, 501) == pytest.approx(-40, abs=0.1)
    assert image.image_dbc(values) < -100
    done = run(write(tmp_path, values), "--bin", "501")
    assert float(done.stdout.split("=")[1]) == pytest.approx(-40, abs=0.1)


def test_command_line_prints_the_figure(tmp_path):
    done = run(write(tmp_path, record(gain2=0.02)))
    assert done.returncode == 0
    name, value = done.stdout.strip().split(" = ")
    assert name == "image_dbc"
    assert float(value) == pytest.approx(20 * np.log10(0.02 / 2), abs=0.1)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_garbled_file_fails():
    done = run(CASES / "model_codes_garbled.txt")
    assert done.returncode != 0
    assert "image_dbc" not in done.stdout
    with pytest.raises(ValueError):
        model_codes.read_codes(str(CASES / "model_codes_garbled.txt"))


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.txt")
    assert done.returncode != 0
    assert "image_dbc" not in done.stdout


def test_odd_short_or_out_of_range_record_fails(tmp_path):
    path = write(tmp_path, record()[:COUNT - 1])
    assert run(path).returncode != 0
    path.write_text("1\n2\n" * 10)
    assert run(path).returncode != 0
    path.write_text("1024\n" + "3\n" * 127)
    assert run(path).returncode != 0


def test_incoherent_record_fails():
    n = np.arange(COUNT)
    with pytest.raises(ValueError):
        image.image_dbc(512 + 450 * np.sin(2 * np.pi * 1987.4 * n / COUNT))


def test_tone_at_a_quarter_of_the_rate_fails():
    with pytest.raises(ValueError):
        image.image_dbc(record(bin_=COUNT // 4), COUNT // 4)

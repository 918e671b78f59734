# ============================================================================
# test_logic_delays.py   Tests of the Liberty delay reader
# ============================================================================

import os
import subprocess
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_delays  # noqa: E402

with open(os.path.join(HERE, "cases", "logic_delays_small.lib")) as stream:
    SMALL = stream.read()

KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")


def test_grid_points_are_exact():
    found = logic_delays.arc(SMALL, "inv_1", "Y", "A", 0.3, 0.001)
    assert found["cell_rise"] == pytest.approx(0.14)
    assert found["cell_fall"] == pytest.approx(0.07)


def test_slew_is_the_first_index_and_load_the_second():
    # midway in load moves the rise by 0.05, midway in slew by 0.02
    assert logic_delays.arc(SMALL, "inv_1", "Y", "A", 0.1, 0.006)["cell_rise"] == pytest.approx(0.15)
    assert logic_delays.arc(SMALL, "inv_1", "Y", "A", 0.2, 0.001)["cell_rise"] == pytest.approx(0.12)
    assert logic_delays.arc(SMALL, "inv_1", "Y", "A", 0.2, 0.006)["cell_rise"] == pytest.approx(0.17)


def test_worst_of_the_timing_groups_of_a_pin():
    # the rise is worst in the first group and the fall in the second
    found = logic_delays.arc(SMALL, "dlxtp_1", "Q", "D", 0.1, 0.001)
    assert found["cell_rise"] == pytest.approx(0.50)
    assert found["cell_fall"] == pytest.approx(0.25)
    assert logic_delays.arc(SMALL, "dlxtp_1", "Q", "GATE", 0.1, 0.001)["cell_rise"] == pytest.approx(0.40)


def test_missing_cell_pin_or_arc_fails():
    with pytest.raises(ValueError):
        logic_delays.arc(SMALL, "nand2_1", "Y", "A", 0.1, 0.001)
    with pytest.raises(ValueError):
        logic_delays.arc(SMALL, "inv_1", "Z", "A", 0.1, 0.001)
    with pytest.raises(ValueError):
        logic_delays.arc(SMALL, "dlxtp_1", "Q", "RESET_B", 0.1, 0.001)


def test_garbled_table_fails():
    broken = SMALL.replace('values("0.10, 0.20", \\\n                           "0.14, 0.24");', 'values("0.10, 0.20");')
    assert broken != SMALL
    with pytest.raises(ValueError):
        logic_delays.arc(broken, "inv_1", "Y", "A", 0.1, 0.001)


def test_unbalanced_file_fails():
    with pytest.raises(ValueError):
        logic_delays.arc(SMALL[:SMALL.index("fall_transition")], "inv_1", "Y", "A", 0.1, 0.001)


def test_missing_liberty_directory_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_delays.py"), str(tmp_path),
                           str(tmp_path / "out.toml")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.toml").exists()


def test_committed_file_is_what_the_kit_gives(tmp_path):
    if not os.path.isdir(KIT_LIB):
        pytest.fail(f"no kit Liberty under {KIT_LIB}")
    out = tmp_path / "logic_delays.toml"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_delays.py"), KIT_LIB, str(out)], check=True)
    with open(os.path.join(ROOT, "flow", "logic_delays.toml")) as stream:
        assert out.read_text() == stream.read()


def test_corners_in_order_of_speed():
    with open(os.path.join(ROOT, "flow", "logic_delays.toml"), "rb") as stream:
        corners = tomllib.load(stream)
    for model in ("latch_data", "clock_gate", "flop_clock", "nor"):
        for edge in ("rise_ps", "fall_ps"):
            assert corners["ff_hot"][model][edge] < corners["tt"][model][edge] < corners["ss_cold"][model][edge]
    assert corners["ss_cold"]["liberty"].endswith("ss_n40C_1v60.lib")

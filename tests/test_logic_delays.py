# ============================================================================
# test_logic_delays.py   Tests of the Liberty delay reader
# ============================================================================

import os
import re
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

ROUTED_CASE = os.path.join(HERE, "cases", "routed_delays_small.toml")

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


def test_committed_file_is_what_the_kit_and_the_routed_design_give(tmp_path):
    if not os.path.isdir(KIT_LIB):
        pytest.fail(f"no kit Liberty under {KIT_LIB}")
    out = tmp_path / "logic_delays.toml"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_delays.py"), KIT_LIB, str(out),
                    "flow/routed_delays.toml"], check=True, cwd=ROOT)
    with open(os.path.join(ROOT, "flow", "logic_delays.toml")) as stream:
        assert out.read_text() == stream.read()


def test_routed_models_replace_only_their_own():
    liberty = {"rise_ps": 1.0, "fall_ps": 2.0, "rise_slew_ps": 3.0, "fall_slew_ps": 4.0}
    delays = {corner: {model: dict(liberty) for model in logic_delays.ARCS} for corner in logic_delays.CORNERS}
    names = logic_delays.merge(delays, logic_delays.routed_models(ROUTED_CASE))
    assert names == ["dlclkp_4", "nand2_4"]
    assert delays["ss_cold"]["dlclkp_4"] == {"rise_ps": 1001.0, "fall_ps": 1101.0,
                                             "rise_slew_ps": 51.0, "fall_slew_ps": 41.0}
    assert delays["ff_hot"]["nand2_4"]["rise_ps"] == 2002.0
    for corner in delays:
        for model in delays[corner]:
            if model not in names:
                assert delays[corner][model] == liberty


@pytest.mark.parametrize("old, new", [('[ff_hot_rc_high]', '[ff_hot_rc]'),
                                      ('sky130_fd_sc_hd__ss_n40C_1v60.lib', 'sky130_fd_sc_hd__ss_100C_1v60.lib'),
                                      ('nand2_4    = {rise_ps = 2000.0', 'nand2_8    = {rise_ps = 2000.0'),
                                      ('fall_slew_ps = 40.0}', 'fall_slope_ps = 40.0}')])
def test_unusable_routed_file_fails(tmp_path, old, new):
    text = open(ROUTED_CASE).read()
    assert old in text
    path = tmp_path / "routed.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        logic_delays.routed_models(str(path))


def test_corners_in_order_of_speed():
    with open(os.path.join(ROOT, "flow", "logic_delays.toml"), "rb") as stream:
        corners = tomllib.load(stream)
    for model in ("nand2_4", "dlclkp_4", "clkinv_2", "flop_clock", "nor"):
        for edge in ("rise_ps", "fall_ps"):
            assert corners["ff_hot"][model][edge] < corners["tt"][model][edge] < corners["ss_cold"][model][edge]
    assert corners["ss_cold"]["liberty"].endswith("ss_n40C_1v60.lib")


def test_every_kit_cell_of_the_rtl_has_delays():
    with open(os.path.join(ROOT, "rtl", "sar_ctrl.sv")) as stream:
        placed = set(re.findall(r"^\s*sky130_fd_sc_hd__(\w+)\s+\w+\s*\(", stream.read(), re.M))
    assert {"clkinv_2", "nand2_1", "nand2_4", "dlclkp_1", "dlclkp_4"} <= placed
    assert placed <= set(logic_delays.ARCS)

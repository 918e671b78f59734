# ============================================================================
# test_logic_netlist.py   Tests of the logic netlist writer
# ============================================================================

import copy
import json
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import logic_netlist  # noqa: E402

with open(os.path.join(HERE, "cases", "logic_small.json")) as stream:
    SMALL = json.load(stream)


def arc(rise, fall, rise_slew=60.0, fall_slew=30.0):
    return {"rise_ps": rise, "fall_ps": fall, "rise_slew_ps": rise_slew, "fall_slew_ps": fall_slew}


# unequal edges, the slower one sometimes the rise and sometimes the fall
DELAYS = {
    "inv": arc(40, 20), "and": arc(100, 130), "nand": arc(50, 45), "or": arc(90, 200),
    "nor": arc(300, 80), "xor": arc(150, 160), "xnor": arc(170, 120),
    "flop_clock": arc(330, 370, rise_slew=120.0, fall_slew=90.0), "flop_reset": arc(210, 210),
    "clkinv_2": arc(90, 110), "nand2_1": arc(150, 180),
    "nand2_4": arc(400, 250, rise_slew=240.0, fall_slew=120.0),
    "dlclkp_1": arc(300, 320), "dlclkp_4": arc(170, 160, rise_slew=120.0, fall_slew=60.0),
}


def lines_of(text, start):
    return [line for line in text.split("\n") if line.startswith(start)]


def model(text, name):
    """{parameter: value in ps or as written} of one .model card."""
    match = re.search(rf"^\.model {name}\s+\w+\s+\(([^)]*)\)", text, re.M)
    assert match, name
    fields = dict(re.findall(r"(\w+)=(\S+)", match[1].replace("\n+", " ")))
    return {key: float(value[:-1]) if value.endswith("p") else value for key, value in fields.items()}


@pytest.fixture
def small():
    return logic_netlist.to_xspice(SMALL, "small", DELAYS, "small_gates")


def test_ports_most_significant_bit_first(small):
    assert lines_of(small, ".subckt")[0] == ".subckt small_gates clk rst_n d open q_1 q_0 gclk held vccd vssd"
    assert small.rstrip().endswith(".ends small_gates")


def test_bridges_split_inputs_and_outputs_by_driver(small):
    assert "areceive [clk rst_n d open] [d_clk d_rst_n d_d d_open] logic_receive" in small
    assert "adrive [d_q_1 d_q_0] [q_1 q_0] logic_drive" in small
    assert "adrive_dlclkp_4 [d_gclk] [gclk] logic_drive_dlclkp_4" in small
    assert "adrive_nand2_4 [d_held] [held] logic_drive_nand2_4" in small


def test_falling_edge_flop_gets_inverted_clock_and_reset(small):
    flop = lines_of(small, "aauto_2 ")[0].split()
    assert flop[1:6] == ["d_n8", "d_clk_b", "d_low", "d_rst_n_b", "d_q_1"]
    rising = lines_of(small, "aauto_3 ")[0].split()
    assert rising[1:3] == ["d_low", "d_clk"]


def test_one_inverter_a_net(small):
    assert len(lines_of(small, "ainv_clk_b ")) == 1
    assert len(lines_of(small, "ainv_rst_n_b ")) == 1


def test_clock_gates_latch_while_clock_low(small):
    assert lines_of(small, "aicg_latch ")[0].split()[1:3] == ["d_d", "d_clk_b"]
    assert "aicg_and [d_clk d_icg_enable] d_gclk logic_dlclkp_4_port" in small
    assert lines_of(small, "abit_gate_latch ")[0].split()[1:3] == ["d_open", "d_clk_b"]
    assert "abit_gate_and [d_clk d_bit_gate_enable] d_n10 logic_dlclkp_1" in small


def test_storage_gates_keep_their_pins(small):
    assert "ahigher d_d d_n11 logic_clkinv_2" in small
    assert "aset_gate [d_n11 d_n10] d_n12 logic_nand2_1" in small
    assert "adrive_gate [d_n12 d_n13] d_held logic_nand2_4_port" in small
    assert "ahold_gate [d_held d_rst_n] d_n13 logic_nand2_1" in small


def test_gates_take_the_slower_edge_on_both(small):
    assert model(small, "logic_nor")["rise_delay"] == 300.0
    assert model(small, "logic_nor")["fall_delay"] == 300.0
    assert model(small, "logic_or")["rise_delay"] == 200.0
    assert model(small, "logic_inv")["fall_delay"] == 40.0
    assert model(small, "logic_nand2_1")["rise_delay"] == 180.0
    assert model(small, "logic_clkinv_2")["rise_delay"] == 110.0
    assert model(small, "logic_dlclkp_1")["rise_delay"] == 320.0


def test_bridges_ramp_over_the_full_swing_of_their_driver(small):
    drive = model(small, "logic_drive")
    assert drive["t_rise"] == pytest.approx(200.0)
    assert drive["t_fall"] == pytest.approx(150.0)
    assert model(small, "logic_drive_nand2_4")["t_rise"] == pytest.approx(400.0)
    assert model(small, "logic_drive_nand2_4")["t_fall"] == pytest.approx(200.0)
    assert model(small, "logic_drive_dlclkp_4")["t_rise"] == pytest.approx(200.0)


def test_port_drivers_give_back_half_their_ramp(small):
    # rise 400 less half of 400, fall 250 less half of 200: the rise is slower
    drive = model(small, "logic_nand2_4_port")
    assert drive["rise_delay"] == pytest.approx(200.0)
    assert drive["fall_delay"] == pytest.approx(200.0)
    # rise 170 less 100, fall 160 less 50: the fall is slower
    assert model(small, "logic_dlclkp_4_port")["rise_delay"] == pytest.approx(110.0)
    # a cell that drives no port has no port model, and one that drives only
    # ports has no other
    assert not lines_of(small, ".model logic_dlclkp_1_port")
    assert not lines_of(small, ".model logic_nand2_4 ")


def test_flop_clock_to_output_is_the_slower_edge(small):
    flop = model(small, "logic_flop")
    assert flop["clk_delay"] + flop["rise_delay"] == pytest.approx(370.0)
    assert flop["clk_delay"] + flop["fall_delay"] == pytest.approx(370.0)


def test_any_drive_strength_of_a_known_family():
    wider = copy.deepcopy(SMALL)
    wider["modules"]["small"]["cells"]["icg"]["type"] = "sky130_fd_sc_hd__dlclkp_2"
    text = logic_netlist.to_xspice(wider, "small", {**DELAYS, "dlclkp_2": arc(500, 300, 90.0, 30.0)})
    assert "aicg_and [d_clk d_icg_enable] d_gclk logic_dlclkp_2_port" in text
    assert model(text, "logic_dlclkp_2_port")["rise_delay"] == pytest.approx(425.0)


@pytest.mark.parametrize("cell, kind", [("$abc$1", "$_MUX_"), ("drive_gate", "sky130_fd_sc_hd__nor3_4"),
                                        ("hold_gate", "sky130_fd_sc_hd__nand2b_1"),
                                        ("bit_gate", "sky130_fd_sc_hd__dlrtp_1")])
def test_unknown_cell_fails(cell, kind):
    broken = copy.deepcopy(SMALL)
    broken["modules"]["small"]["cells"][cell]["type"] = kind
    with pytest.raises(ValueError):
        logic_netlist.to_xspice(broken, "small", DELAYS)


def test_missing_delay_fails():
    with pytest.raises(KeyError):
        logic_netlist.to_xspice(SMALL, "small", {key: value for key, value in DELAYS.items() if key != "nor"})
    with pytest.raises(ValueError):
        logic_netlist.to_xspice(SMALL, "small", {key: value for key, value in DELAYS.items() if key != "nand2_4"})


# ngspice sees the gate netlist of the small case: a bit that sets only while
# its gate is open, holds after the decision returns, and clears on rst_n
STORAGE_DECK = """small storage
.param vdd=1.8
.include small.spice
vclk  clk   0 pulse(0 1.8 10n 0.1n 0.1n 4.9n 10n)
vrst  rst_n 0 pwl(0 0 5n 0 5.1n 1.8 45n 1.8 45.1n 0)
vopen open  0 pwl(0 0 12n 0 12.1n 1.8 21n 1.8 21.1n 0)
vd    d     0 pwl(0 1.8 14n 1.8 14.1n 0 16n 0 16.1n 1.8 22n 1.8 22.1n 0 24n 0 24.1n 1.8)
vccd  vccd  0 1.8
xsmall clk rst_n d open q_1 q_0 gclk held vccd 0 small_gates
.tran 0.05n 50n
.control
run
meas tran closed  find v(held) at=17n
meas tran rises   when v(held)=0.9 rise=1
meas tran drops   when v(held)=0.9 fall=1
meas tran kept    find v(held) at=40n
meas tran cleared find v(held) at=46n
.endc
.end
"""


def test_storage_sets_holds_and_clears_in_ngspice(tmp_path):
    (tmp_path / "small.spice").write_text(logic_netlist.to_xspice(SMALL, "small", DELAYS, "small_gates"))
    (tmp_path / "deck.sp").write_text(STORAGE_DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^Error", log), log[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log)
             if name in ("closed", "rises", "drops", "kept", "cleared")}
    assert len(found) == 5, log[-2000:]
    # d crosses at 22.05 ns, after the gate opened at 20 ns, and the set
    # passes the inverter (110 ps), the set gate (180 ps), the drive gate
    # (200 ps) and half the ramp (200 ps)
    assert found["closed"] < 0.1
    assert 22.70e-9 < found["rises"] < 22.82e-9
    # the first fall is the clear: rst_n crosses at 45.05 ns, then the hold
    # gate (180 ps), the drive gate (200 ps) and half the ramp (100 ps)
    assert 45.45e-9 < found["drops"] < 45.6e-9
    assert found["kept"] > 1.7
    assert found["cleared"] < 0.1


def test_wrapper_has_the_same_ports():
    text = logic_netlist.to_wrapper(SMALL, "small")
    assert text.split("\n")[:3] == [".subckt small clk rst_n d open q_1 q_0 gclk held vccd vssd",
                                    "xgates clk rst_n d open q_1 q_0 gclk held vccd vssd small_gates",
                                    ".ends small"]


def test_delays_file_needs_the_corner(tmp_path):
    path = tmp_path / "delays.toml"
    path.write_text('[tt]\nliberty = "x.lib"\n')
    assert logic_netlist.load_delays(str(path), "tt")["liberty"] == "x.lib"
    with pytest.raises(ValueError):
        logic_netlist.load_delays(str(path), "ss_cold")
    path.write_text("[tt\nliberty = \n")
    with pytest.raises(Exception):
        logic_netlist.load_delays(str(path), "tt")


def test_kit_netlist_uses_kit_pin_order(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    netlist = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "B": [2], "Y": [4]}}}}}}
    text = logic_netlist.to_spice(netlist, "top", str(kit))
    assert "xu1 b a vssd vssd vccd vccd y sky130_fd_sc_hd__nand2_1" in text


def test_kit_netlist_refuses_unconnected_pin(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    netlist = {"modules": {"top": {"ports": {}, "cells": {
        "u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "Y": [4]}}}}}}
    with pytest.raises(ValueError):
        logic_netlist.to_spice(netlist, "top", str(kit))


# ----------------------------------------------------------------------------
# Built views of almtic_logic
# ----------------------------------------------------------------------------

ROOT = os.path.dirname(HERE)


def joined_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: make synth gates")
    lines = []
    with open(path) as stream:
        for line in stream:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def subckt_ports(path, name):
    heads = [line.split()[2:] for line in joined_lines(path) if line.lower().startswith(f".subckt {name} ")]
    assert len(heads) == 1, f"{path}: no single .subckt {name}"
    return heads[0]


def test_every_view_of_the_logic_has_the_same_ports():
    cosim = subckt_ports(os.path.join(ROOT, "spice", "almtic_logic_cosim.spice"), "almtic_logic")
    assert cosim[:11] == ["clk", "rst_n", "ck1", "ck2"] + [f"trim_in_{bit}" for bit in range(5, -1, -1)] + \
        ["trim_load"]
    assert cosim[-30:] == [f"trim_col_n_{line}" for line in range(7, -1, -1)] + \
        [f"trim_row_n_{line}" for line in range(7, -1, -1)] + [f"dout_{bit}" for bit in range(9, -1, -1)] + \
        ["dvalid", "dch", "vccd", "vssd"]
    for path, name in (("build/xspice/almtic_logic.spice", "almtic_logic"),
                       ("build/xspice/tt/almtic_logic_gates.spice", "almtic_logic_gates"),
                       ("build/synth/almtic_logic.spice", "almtic_logic")):
        assert subckt_ports(os.path.join(ROOT, path), name) == cosim, path


def test_macro_connects_every_logic_port():
    cosim = subckt_ports(os.path.join(ROOT, "spice", "almtic_logic_cosim.spice"), "almtic_logic")
    instances = [line.split()[1:] for line in joined_lines(os.path.join(ROOT, "spice", "almtic.spice"))
                 if line.startswith("xlogic ")]
    assert len(instances) == 1 and instances[0][-1] == "almtic_logic"
    nodes = dict(zip(cosim, instances[0][:-1]))
    assert len(instances[0]) - 1 == len(cosim)
    assert [nodes[f"trim_col_n_{line}"] for line in range(8)] == [f"cb{line}" for line in range(8)]
    assert [nodes[f"trim_row_n_{line}"] for line in range(8)] == [f"rb{line}" for line in range(8)]
    assert [nodes[f"trim_in_{bit}"] for bit in range(6)] == [f"trim_in_{bit}" for bit in range(6)]
    assert [nodes[f"dout_{bit}"] for bit in range(10)] == [f"dout_{bit}" for bit in range(10)]
    assert (nodes["dvalid"], nodes["dch"], nodes["trim_load"]) == ("dvalid", "dch", "trim_load")

    # the trim DAC takes the column lines and then the row lines, line 0 first
    dac = [line.split()[1:17] for line in joined_lines(os.path.join(ROOT, "spice", "almtic.spice"))
           if line.startswith("xtrim ")]
    assert dac == [[f"cb{line}" for line in range(8)] + [f"rb{line}" for line in range(8)]]

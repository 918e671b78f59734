# ============================================================================
# test_logic_netlist.py   Tests of the logic netlist writer
# ============================================================================

import copy
import json
import os
import re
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
    "flop_clock": arc(330, 370), "flop_reset": arc(210, 210),
    "latch_data": arc(520, 330, rise_slew=300.0, fall_slew=150.0),
    "latch_enable": arc(500, 380, rise_slew=300.0, fall_slew=150.0),
    "latch_reset": arc(400, 400, rise_slew=150.0, fall_slew=150.0),
    "clock_gate": arc(170, 160, rise_slew=120.0, fall_slew=60.0),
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
    assert lines_of(small, ".subckt")[0] == ".subckt small_gates clk rst_n d q_1 q_0 gclk held vccd vssd"
    assert small.rstrip().endswith(".ends small_gates")


def test_bridges_split_inputs_and_outputs(small):
    assert "areceive [clk rst_n d] [d_clk d_rst_n d_d] logic_receive" in small
    assert "adrive [d_q_1 d_q_0 d_held] [q_1 q_0 held] logic_drive" in small
    assert "adrive_clock [d_gclk] [gclk] logic_drive_clock" in small


def test_falling_edge_flop_gets_inverted_clock_and_reset(small):
    flop = lines_of(small, "aauto_2 ")[0].split()
    assert flop[1:6] == ["d_n8", "d_clk_b", "d_low", "d_rst_n_b", "d_q_1"]
    rising = lines_of(small, "aauto_3 ")[0].split()
    assert rising[1:3] == ["d_low", "d_clk"]


def test_one_inverter_a_net(small):
    assert len(lines_of(small, "ainv_clk_b ")) == 1
    assert len(lines_of(small, "ainv_rst_n_b ")) == 1


def test_clock_gate_latches_while_clock_low(small):
    assert lines_of(small, "aicg_latch ")[0].split()[1:3] == ["d_d", "d_clk_b"]
    assert "aicg_and [d_clk d_icg_enable] d_gclk logic_gate" in small


def test_latch_open_while_gate_high_and_reset_low(small):
    assert lines_of(small, "abit ")[0].split()[1:] == ["d_n8", "d_gclk", "d_low", "d_rst_n_b", "d_held", "NULL",
                                                       "logic_latch"]


def test_gates_take_the_slower_edge_on_both(small):
    assert model(small, "logic_nor")["rise_delay"] == 300.0
    assert model(small, "logic_nor")["fall_delay"] == 300.0
    assert model(small, "logic_or")["rise_delay"] == 200.0
    assert model(small, "logic_inv")["fall_delay"] == 40.0


def test_bridges_ramp_over_the_full_swing(small):
    drive = model(small, "logic_drive")
    assert drive["t_rise"] == pytest.approx(500.0)
    assert drive["t_fall"] == pytest.approx(250.0)
    assert model(small, "logic_drive_clock")["t_rise"] == pytest.approx(200.0)


def test_latch_and_clock_gate_give_back_half_the_ramp(small):
    # rise 520 less half of 500, fall 330 less half of 250: the rise is slower
    latch = model(small, "logic_latch")
    assert latch["data_delay"] + latch["rise_delay"] == pytest.approx(270.0)
    assert latch["rise_delay"] == latch["fall_delay"]
    # a reset only pulls Q low: 400 less half of 250
    assert latch["reset_delay"] + latch["fall_delay"] == pytest.approx(275.0)
    # rise 170 less 100, fall 160 less 50: the fall is slower
    assert model(small, "logic_gate")["rise_delay"] == pytest.approx(110.0)


def test_flop_clock_to_output_is_the_slower_edge(small):
    flop = model(small, "logic_flop")
    assert flop["clk_delay"] + flop["rise_delay"] == pytest.approx(370.0)
    assert flop["clk_delay"] + flop["fall_delay"] == pytest.approx(370.0)


def test_unknown_cell_fails():
    broken = copy.deepcopy(SMALL)
    broken["modules"]["small"]["cells"]["$abc$1"]["type"] = "$_MUX_"
    with pytest.raises(ValueError):
        logic_netlist.to_xspice(broken, "small", DELAYS)


def test_missing_delay_fails():
    with pytest.raises(KeyError):
        logic_netlist.to_xspice(SMALL, "small", {key: value for key, value in DELAYS.items() if key != "nor"})


def test_wrapper_has_the_same_ports():
    text = logic_netlist.to_wrapper(SMALL, "small")
    assert text.split("\n")[:3] == [".subckt small clk rst_n d q_1 q_0 gclk held vccd vssd",
                                    "xgates clk rst_n d q_1 q_0 gclk held vccd vssd small_gates",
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

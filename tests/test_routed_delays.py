# ============================================================================
# test_routed_delays.py   Tests of the routed delay reader
# ============================================================================

import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASE = os.path.join(HERE, "cases", "routed_reports")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import routed_delays  # noqa: E402


def copy_case(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASE, folder)
    return folder


def test_known_reports_give_the_slower_channel_of_each_edge():
    models = routed_delays.corner_models(CASE)
    assert sorted(models) == ["clkbuf_4", "clkdlybuf4s50_1", "clkinv_2", "dlclkp_1", "dlclkp_4", "flop_clock",
                              "nand2_1", "nand2_4"]
    # within the clock reports channel 1 is slower to the gate, channel 2
    # through it on the fall
    assert models["clkbuf_4"] == {"rise_ps": 895.7, "fall_ps": 995.0, "rise_slew_ps": 59.7, "fall_slew_ps": 46.4}
    assert models["dlclkp_4"] == {"rise_ps": 302.3, "fall_ps": 405.0, "rise_slew_ps": 106.0, "fall_slew_ps": 68.4}
    assert models["dlclkp_1"] == {"rise_ps": 898.1, "fall_ps": 967.0, "rise_slew_ps": 75.7, "fall_slew_ps": 41.3}
    assert models["flop_clock"] == {"rise_ps": 1946.0, "fall_ps": 1891.0, "rise_slew_ps": 440.0, "fall_slew_ps": 200.0}
    # channel 2 is slower on the rise of the set gate and channel 1 on its fall
    assert models["nand2_1"] == {"rise_ps": 259.4, "fall_ps": 215.0, "rise_slew_ps": 195.6, "fall_slew_ps": 116.8}
    assert models["nand2_4"] == {"rise_ps": 331.7, "fall_ps": 230.1, "rise_slew_ps": 336.9, "fall_slew_ps": 172.4}


def test_fall_counts_from_the_falling_clock_edge():
    # 4.515 ns at the port from the edge at 3.125 ns
    with open(os.path.join(CASE, "clock.1.fall.json")) as stream:
        delay, slew = routed_delays.path_delay(stream.read(), "comp_clk1")
    assert delay == pytest.approx(1.390)
    assert slew == pytest.approx(0.0684)


def test_delay_between_two_pins_of_a_path():
    with open(os.path.join(CASE, "enable.1.rise.json")) as stream:
        pins = routed_delays.path_pins(stream.read(), "dac1_p[8]")
    delay, slew = routed_delays.between(pins, None, "channel1.decision[9].bit_delay/A", "dac1_p[8]")
    assert (delay, slew) == (pytest.approx(0.8981), pytest.approx(0.0757))
    delay, _ = routed_delays.between(pins, "channel1.decision[9].bit_delay/A", None, "dac1_p[8]")
    assert delay == pytest.approx(2.338 - 0.8981)
    with pytest.raises(ValueError):
        routed_delays.between(pins, None, "channel2.decision[9].bit_delay/A", "dac1_p[8]")


@pytest.mark.parametrize("rows", [{(1, "rise"): (1.2, 0.1), (2, "rise"): (0.9, 0.3)},
                                  {(1, "rise"): (0.9, 0.3), (2, "rise"): (1.2, 0.1)}])
def test_slower_channel_in_either_order(rows):
    rows = {**rows, (1, "fall"): (0.5, 0.05), (2, "fall"): (0.6, 0.04)}
    model = routed_delays.slower(rows)
    assert model == {"rise_ps": 1200.0, "fall_ps": 600.0, "rise_slew_ps": 300.0, "fall_slew_ps": 50.0}


@pytest.mark.parametrize("name", ["clock.2.fall.json", "enable.1.rise.json", "flop_clock.1.rise.json", "arcs.txt"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    os.remove(folder / name)
    with pytest.raises(ValueError):
        routed_delays.corner_models(folder)


def test_report_with_no_path_or_another_endpoint_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "clock.1.rise.json").write_text('{"checks": [\n]\n}\n')
    with pytest.raises(ValueError):
        routed_delays.corner_models(folder)
    text = (folder / "flop_clock.2.fall.json").read_text()
    with pytest.raises(ValueError):
        routed_delays.path_delay(text, "code1[9]")
    with pytest.raises(ValueError):
        routed_delays.path_delay(text[:len(text) // 2], "code2[9]")


def test_path_that_misses_its_gate_fails(tmp_path):
    folder = copy_case(tmp_path)
    report = json.loads((folder / "clock.2.rise.json").read_text())
    report["checks"][0]["source_path"] = [pin for pin in report["checks"][0]["source_path"]
                                          if pin["pin"] != "channel2.comparator_gate/CLK"]
    (folder / "clock.2.rise.json").write_text(json.dumps(report))
    with pytest.raises(ValueError):
        routed_delays.corner_models(folder)


def test_path_that_does_not_start_at_clk_fails():
    with open(os.path.join(CASE, "clock.2.rise.json")) as stream:
        report = json.load(stream)
    report["checks"][0]["source_path"][0]["pin"] = "rst_n"
    with pytest.raises(ValueError):
        routed_delays.path_delay(json.dumps(report), "comp_clk2")


def test_garbled_arc_lines_fail():
    good = open(os.path.join(CASE, "arcs.txt")).read()
    assert routed_delays.arc_delays(good)["nand2_4"][(2, "rise")] == (0.292703, 0.284271)
    with pytest.raises(ValueError):
        routed_delays.arc_delays(good + "nand2_4 2 rise 0.3 0.28\n")
    with pytest.raises(ValueError):
        routed_delays.arc_delays(good.replace("nand2_1 1 rise", "nand2_1 1 up"))
    with pytest.raises(ValueError):
        routed_delays.arc_delays(good.replace("clkinv_2", "clkinv_4"))
    with pytest.raises(ValueError):
        routed_delays.arc_delays(good.replace("0.251579", "0.25x"))
    with pytest.raises(ValueError):
        routed_delays.slower({(1, "rise"): (1.0, 0.2), (1, "fall"): (0.6, 0.1)})
    with pytest.raises(ValueError):
        routed_delays.slower({(1, "rise"): (-1.0, 0.2), (2, "rise"): (1.0, 0.2),
                              (1, "fall"): (0.6, 0.1), (2, "fall"): (0.6, 0.1)})


def test_missing_results_fail(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "routed_delays.py"), str(tmp_path),
                           str(tmp_path), str(tmp_path / "out.toml")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.toml").exists()

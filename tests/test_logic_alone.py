# ============================================================================
# test_logic_alone.py   Both logic views in ngspice, comparators tied
# ============================================================================

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import convresults  # noqa: E402

VIEWS = {
    "cosim": [os.path.join(ROOT, "spice", "almtic_logic_cosim.spice")],
    "gates": [os.path.join(ROOT, "build", "xspice", "almtic_logic.spice"),
              os.path.join(ROOT, "build", "xspice", "tt", "almtic_logic_gates.spice")],
}

# where the digital nodes sit inside xlogic
INNER = {"cosim": "", "gates": "xgates."}

# clk pin to the comparator clock at mid-swing, including the output edge; the
# gates view carries the clock gate's 0.18 ns of Liberty at tt
DELAYS = {"cosim": (0.35e-9, 0.55e-9), "gates": (0.12e-9, 0.24e-9)}


@pytest.mark.parametrize("view", sorted(VIEWS))
def test_tied_comparators_give_full_and_zero_codes(view, tmp_path):
    sources = VIEWS[view]
    if not os.path.exists(os.path.join(ROOT, "build", "rtl", "almtic_cosim.vvp")) or \
            not all(os.path.exists(source) for source in sources):
        pytest.fail("build the logic first: make rtl gates")
    text = ""
    for source in sources:
        with open(source) as stream:
            text += stream.read().replace("$ROOT", ROOT)
    (tmp_path / "logic.spice").write_text(text)
    with open(os.path.join(HERE, "cases", "logic_alone.sp")) as stream:
        deck = stream.read().replace("LOGIC", "logic.spice")
    (tmp_path / "deck.sp").write_text(deck.replace("INNER", INNER[view]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^Error", log), log[-2000:]

    results = sorted(convresults.read_results(str(tmp_path / "codes.vcd")))
    assert [(channel, code) for _, channel, code in results] == [(1, 1023), (2, 0), (1, 1023), (2, 0)]
    delay = float(re.search(r"clk_to_comp_clk\s*=\s*(\S+)", log)[1])
    assert DELAYS[view][0] < delay < DELAYS[view][1]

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

PERIOD = 6.25e-9

# clk pin to the comparator clock at mid-swing, including the output edge; the
# gates view carries the routed clock buffer and gate at tt, 0.48 and 0.15 ns
DELAYS = {"cosim": (0.35e-9, 0.55e-9), "gates": (0.55e-9, 0.85e-9)}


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

    # every result once on the stream, one clk edge after its strobe
    changes = convresults.read_vcd(str(tmp_path / "stream.vcd"))
    words = stream_words(changes)
    assert [(channel, code) for _, channel, code, _ in words] == [(channel, code) for _, channel, code in results]
    for (time, _, _, width), (result_time, _, _) in zip(words, results):
        assert time - result_time == pytest.approx(PERIOD, abs=0.2e-9)
        assert width == pytest.approx(PERIOD, abs=0.2e-9)

    # reset code until the one loading edge at 150.15 ns, as one-hot lines low
    # when selected: code 32 is row 4, column 0, and code 31 row 3, column 7
    assert word_at(changes, "trim_row_n", 8, 149e-9) == 0xFF ^ (1 << 4)
    assert word_at(changes, "trim_col_n", 8, 149e-9) == 0xFF ^ (1 << 0)
    for time in (153e-9, 299e-9):
        assert word_at(changes, "trim_row_n", 8, time) == 0xFF ^ (1 << 3)
        assert word_at(changes, "trim_col_n", 8, time) == 0xFF ^ (1 << 7)


def bit_history(changes, name):
    matches = [history for signal, history in changes.items() if signal.endswith(name)]
    if len(matches) != 1:
        raise ValueError(f"{name} is missing or not unique")
    return matches[0]


def word_at(changes, name, width, time):
    levels = [convresults.value_at(bit_history(changes, f"{name}_{bit}"), time) for bit in range(width)]
    if any(level not in ("0", "1") for level in levels):
        raise ValueError(f"{name} is unknown at {time:.4g} s")
    return sum(int(level) << bit for bit, level in enumerate(levels))


def stream_words(changes):
    """[(time, channel, code, strobe width)] of every dvalid pulse, read at its middle."""
    strobe, words, rise = bit_history(changes, "dvalid"), [], None
    for time, level in strobe:
        if level == "1" and rise is None:
            rise = time
        elif level == "0" and rise is not None:
            middle = (rise + time) / 2
            channel = convresults.value_at(bit_history(changes, "dch"), middle)
            if channel not in ("0", "1"):
                raise ValueError(f"dch is unknown at {middle:.4g} s")
            words.append((rise, 1 + int(channel), word_at(changes, "dout", 10, middle), time - rise))
            rise = None
    return words

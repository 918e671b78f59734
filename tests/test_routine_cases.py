# ============================================================================
# test_routine_cases.py   Tests of the trim routine case runner
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import routine_cases  # noqa: E402

SIGN = """pass: sign_skew_late F -64.8655, estimate 9.923 ps for 10.0 ps
miss: sign_skew_early F -1.0, estimate 0.1 ps for -10.0 ps
pass: sign_code F -157.7837, estimate 24.136 ps for 24.000 ps at code 40
done: sign
"""


def test_passes_and_misses_are_both_kept():
    results = routine_cases.judge("sign", 3, 0, SIGN)
    assert [verdict for verdict, _ in results] == ["pass", "miss", "pass"]
    assert results[1][1].startswith("miss: sign_skew_early")


def test_detail_lines_are_allowed():
    output = "phase  0: F 0.04, -0.007 ps\nphase 15: F 3.2, -0.515 ps\npass: zero_skew bias 0.1 ps\ndone: zero_skew\n"
    assert len(routine_cases.judge("zero_skew", 1, 0, output)) == 1


def test_missing_result_line_fails():
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 0, SIGN.replace("pass: sign_code", "sign_code"))
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 0, "\n".join(SIGN.splitlines()[1:]))


def test_missing_done_line_fails():
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 0, SIGN.replace("done: sign\n", ""))
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 0, SIGN.replace("done: sign", "done: phases"))


def test_crash_fails_even_with_every_line():
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 1, SIGN)


def test_stray_line_fails():
    with pytest.raises(ValueError):
        routine_cases.judge("sign", 3, 0, SIGN + "FATAL: tb_trim_search.sv:90: the stream stalled\n")


def test_every_bench_case_is_listed():
    bench = (ROOT / "tests" / "model" / "tb_trim_search.sv").read_text()
    assert set(routine_cases.CASES) == set(re.findall(r'case_name == "(\w+)"', bench))


BEATS = """pass: beat_8_25_phase_0 status ok, register 40, 8.250 beats, start phase 4.038 rad, skew +6.0 ps, estimate 6.737 ps, bias on held values 0.0107 ps
miss: beat_8_25_phase_1 status near_quarter, register 40, 7.250 beats, start phase 4.823 rad, skew -6.0 ps, estimate -4.574 ps, bias on held values 0.1090 ps
pass: beat_8_25_phase_2 status ok, register 40, 8.250 beats, start phase 5.609 rad, skew +6.0 ps, estimate 5.698 ps, bias on held values -0.0113 ps
pass: beat_8_25_phase_3 status ok, register 40, 8.250 beats, start phase 0.111 rad, skew -6.0 ps, estimate -7.137 ps, bias on held values -0.0551 ps
done: beat_8_25
"""


def test_phase_lines_of_a_tone_case():
    results = routine_cases.judge("beat_8_25", 4, 0, BEATS)
    assert [verdict for verdict, _ in results] == ["pass", "miss", "pass", "pass"]
    with pytest.raises(ValueError):
        routine_cases.judge("beat_8_25", 4, 0, BEATS.replace("pass: beat_8_25_phase_3", "beat_8_25_phase_3"))

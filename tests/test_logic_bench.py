"""Logic bench log parsing tests"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = """\
params: tests/cases/model_params/tt.txt
lock at 33.20 us
prbs: 40000 bits after lock, 0 errors
case lock_plus300: pass
end of case lock_plus300
"""

FAILED = """\
lock at 33.20 us
FAIL prbs: 3 errors in 40000 bits after lock
FAIL lock: dropped at 61.00 us
case lock_plus300: FAIL (2 failed checks)
end of case lock_plus300
"""


# case logs

def test_good_log_passes():
    result = logic.parse_case(GOOD, "lock_plus300")
    assert result == {"name": "lock_plus300", "passed": True, "failures": 0, "reason": None}


def test_failed_checks_are_counted():
    result = logic.parse_case(FAILED, "lock_plus300")
    assert not result["passed"]
    assert result["failures"] == 2
    assert result["reason"] == "2 failed checks"


def test_assertions_fail_a_passing_case():
    text = GOOD.replace("case lock_plus300", "ASSERTION line: channel 2 has no usable response tables\n"
                        "ERROR: model/slice_model.sv:10: x on fine\n"
                        "case lock_plus300", 1)
    result = logic.parse_case(text, "lock_plus300")
    assert not result["passed"]
    assert result["failures"] == 2


def test_assertions_count_in_a_failed_case():
    text = FAILED.replace("FAIL prbs", "ASSERTION 3 ps: state 2 followed by 5\nFAIL prbs")
    result = logic.parse_case(text, "lock_plus300")
    assert result["failures"] == 3
    assert result["reason"] == "2 failed checks"


@pytest.mark.parametrize("text", [
    GOOD.replace("end of case lock_plus300\n", ""),             # truncated
    GOOD.replace("case lock_plus300: pass\n", ""),              # no verdict
    GOOD.replace(": pass", ": passed"),                         # garbled verdict
    GOOD.replace(": pass", ": FAIL"),                           # failure without a reason
    GOOD.replace("case lock_plus300: pass", "case lock_minus300: pass"),
    GOOD + "case lock_plus300: pass\n",                         # two verdicts
    FAILED.replace("FAIL prbs", "prbs").replace("FAIL lock", "lock"),
    GOOD.replace("lock at", "FAIL lock at"),                    # pass with a failed check
    GOOD.replace("end of", "FATAL: slice_model.sv:3: no parameter file\nend of"),
    "",
])
def test_broken_logs_raise(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "lock_plus300")


# reset test

RESET = """\
reset_tb: reset held for 40 reference cycles
reset_tb: first clock edge in reset at 2550 ps
reset_tb: during reset, 16 unknown bits so far
reset_tb: reset released at 400000 ps
reset_tb: 4 reference cycles after release, 16 unknown bits so far
reset_tb: about 630 reference cycles after release, 16 unknown bits so far
reset_tb: unknown port bits 00000000000000000111111111111111100 (band fine boost pd_en word_clk word lock timeout)
reset_unknown_bits = 16
"""


def test_reset_count():
    assert logic.parse_reset("reset released\nreset_unknown_bits = 0\n") == 0
    assert logic.parse_reset("reset_unknown_bits = 17\n") == 17


def test_reset_count_keeps_bits_seen_in_reset():
    assert logic.parse_reset(RESET) == 16


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown_bits = \n",
    "reset_unknown_bits = x\n",
    "reset_unknown_bits = -1\n",
    "reset_unknown_bits = 0x10\n",
    "reset_unknown_bits = 16 bits\n",
    "reset_unknown_bits=0\n",
    "reset_unknown_bits = 0\nreset_unknown_bits = 0\n",
    "reset_unknown_bits = 0\nFATAL: reset_tb.sv:5: stop\n",
    RESET.replace("reset_unknown_bits = 16\n", ""),                       # no count
    RESET.replace("reset_unknown_bits = 16", "reset_unknown_bits = 1 6"),  # garbled count
    RESET.replace("reset_unknown_bits = 16\n",
                  "FATAL: tb/reset_tb.sv:140: reset_tb: no clock edge seen in reset\n"),
])
def test_broken_reset_logs_raise(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# printed figures

def test_summary_counts_failures_and_misses():
    results = [
        {"name": "lock_plus300", "passed": True, "failures": 0, "reason": None},
        {"name": "overrides", "passed": False, "failures": 3, "reason": "3 failed checks"},
        {"name": "fine_rail", "passed": False, "failures": 1, "reason": "1 failed checks"},
    ]
    lines = logic.summary(results, 0)
    assert lines == [
        "case lock_plus300: pass",
        "case overrides: FAIL (3 failed checks)",
        "case fine_rail: FAIL (1 failed checks)",
        "miss = overrides",
        "miss = fine_rail",
        "failures = 4",
        "cases = 3",
        "reset_unknown_bits = 0",
    ]


def test_summary_of_clean_run():
    results = [{"name": "reacquire", "passed": True, "failures": 0, "reason": None}]
    assert logic.summary(results, 2)[-3:] == ["failures = 0", "cases = 1",
                                              "reset_unknown_bits = 2"]


# case list

def test_offset_cases_start_from_every_reference_phase_once():
    phases = sorted(int(name.rsplit("phase", 1)[1]) for name in logic.OFFSET_CASES)
    assert phases == list(range(16))
    for offset in ("plus2000", "minus2000", "plus6000", "minus6000"):
        assert sum(f"_{offset}_" in name for name in logic.OFFSET_CASES) == 4
    assert len(set(logic.CASES)) == len(logic.CASES)

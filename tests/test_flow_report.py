"""Flow bench report reader tests"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def retime_log(setup, hold, constraints=""):
    """A re-timing log in the form retime.tcl writes it."""
    return f"""\
retime: corner slow
[INFO ODB-0227] LEF file: tech, created 19 layers
retime: constraints
{constraints}retime: slack
worst slack max {setup}
worst slack min {hold}
tns max 0.0000
retime: worst setup path
Startpoint: a
retime: worst hold path
Startpoint: b
retime: electrical
retime: done
"""


FORWARDED_CLOCK = """\
Warning: There is 1 output port missing set_output_delay.
  word_clk
Warning: There is 1 unconstrained endpoint.
  word_clk
"""


# slack of one corner

def test_setup_and_hold_are_read_apart():
    assert flow.parse_retime(retime_log("0.1234", "0.0567")) == {"setup": 0.1234, "hold": 0.0567}


def test_negative_slack_keeps_its_sign():
    assert flow.parse_retime(retime_log("-0.3550", "-0.0020")) == {"setup": -0.355, "hold": -0.002}


def test_missing_hold_line_fails():
    text = retime_log("0.1", "0.2").replace("worst slack min 0.2\n", "")
    with pytest.raises(flow.BenchError, match="no hold slack"):
        flow.parse_retime(text)


def test_garbled_slack_fails():
    with pytest.raises(flow.BenchError, match="unreadable"):
        flow.parse_retime(retime_log("0.1", "INF"))


def test_log_cut_before_its_end_fails():
    text = retime_log("0.1", "0.2").replace("retime: done\n", "")
    with pytest.raises(flow.BenchError, match="ends before"):
        flow.parse_retime(text)


def test_empty_log_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_retime("")


# worst of the two corners

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ({"setup": 0.30, "hold": 0.02}, {"setup": 0.90, "hold": 0.01}, 0.30, 0.01),
    ({"setup": 0.90, "hold": 0.01}, {"setup": 0.30, "hold": 0.02}, 0.30, 0.01),
    ({"setup": -0.20, "hold": 0.05}, {"setup": 0.40, "hold": -0.03}, -0.20, -0.03),
    ({"setup": 0.40, "hold": -0.03}, {"setup": -0.20, "hold": 0.05}, -0.20, -0.03),
])
def test_worst_corner_in_both_orders(slow, fast, setup, hold):
    slacks = {"slow": slow, "fast": fast}
    assert flow.worst(slacks, "setup") == setup
    assert flow.worst(slacks, "hold") == hold


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="fast"):
        flow.worst({"slow": {"setup": 1.0, "hold": 1.0}}, "setup")


# constraint check

def test_forwarded_clock_port_alone_passes():
    warnings = flow.parse_constraints(retime_log("0.1", "0.1", FORWARDED_CLOCK))
    assert [count for count, _, _ in warnings] == [1, 1]
    flow.check_constraints(warnings)


def test_unconstrained_data_port_fails():
    text = FORWARDED_CLOCK.replace("1 unconstrained endpoint.\n  word_clk",
                                   "2 unconstrained endpoints.\n  word_clk\n  word[3]")
    warnings = flow.parse_constraints(retime_log("0.1", "0.1", text))
    with pytest.raises(flow.BenchError, match="word\\[3\\]"):
        flow.check_constraints(warnings)


def test_unclocked_register_fails():
    text = "Warning: There is 1 unclocked register/latch pin.\n  capture.divider$_DFF_PN0_/CLK\n"
    warnings = flow.parse_constraints(retime_log("0.1", "0.1", text))
    with pytest.raises(flow.BenchError, match="unclocked"):
        flow.check_constraints(warnings)


def test_unreadable_constraint_line_fails():
    text = "Warning: something else entirely\n"
    with pytest.raises(flow.BenchError, match="unreadable"):
        flow.parse_constraints(retime_log("0.1", "0.1", text))


def test_missing_constraint_section_fails():
    text = retime_log("0.1", "0.1").replace("retime: constraints\n", "")
    with pytest.raises(flow.BenchError, match="constraint check"):
        flow.parse_constraints(text)


# settings read from the flow's own make

def test_corner_library_comes_from_the_flow():
    assert flow.flow_setting("SLOW_LIB_FILES").endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert flow.flow_setting("FAST_LIB_FILES").endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_unknown_setting_fails():
    with pytest.raises(flow.BenchError, match="NO_SUCH_SETTING"):
        flow.flow_setting("NO_SUCH_SETTING")

"""Link budget tests"""

import copy
import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_link_budget", ROOT / "model" / "link_budget.py")
link_budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(link_budget)
BudgetError = link_budget.BudgetError

UI = 625e-12
PER_UI = 8
STEP = UI / PER_UI
SMALL = ROOT / "tests" / "cases" / "model_measurements_small.json"


def taps(values, lead=3):
    """Pulse that is zero except for one sample a UI."""
    pulse = np.zeros((lead + len(values) + 3) * PER_UI)
    for k, value in enumerate(values):
        pulse[(lead + k) * PER_UI] = value
    return pulse


def test_single_tap_gives_twice_the_tap():
    print("single tap of 0.3 V")
    result = link_budget.eye(taps([0.3]), STEP, UI)
    assert result["height_v"] == pytest.approx(0.6, abs=1e-9)
    assert result["main_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("post", [0.05, -0.05])
def test_post_cursor_closes_by_twice_itself(post):
    print(f"main 0.3 V, post-cursor {post} V")
    result = link_budget.eye(taps([0.3, post]), STEP, UI)
    assert result["height_v"] == pytest.approx(0.6 - 2 * abs(post), abs=1e-9)


def test_pre_and_post_cursors_add():
    result = link_budget.eye(taps([0.04, 0.3, -0.06]), STEP, UI)
    assert result["height_v"] == pytest.approx(0.6 - 0.08 - 0.12, abs=1e-9)


def test_closed_eye_reads_zero():
    result = link_budget.eye(taps([0.1, 0.3, 0.25]), STEP, UI)
    assert result["height_v"] == 0.0
    assert result["width_ui"] == 0.0


def test_swapped_sign_fails():
    with pytest.raises(BudgetError, match="sign"):
        link_budget.eye(-taps([0.3, 0.05]), STEP, UI)


def test_transfer_applies_to_both_levels():
    half = {"linear_v": [-1.0, 1.0], "output_v": [-0.5, 0.5]}
    result = link_budget.eye(taps([0.3]), STEP, UI, half)
    assert result["height_v"] == pytest.approx(0.3, abs=1e-9)


def test_width_of_a_ramped_pulse():
    # a tap that ramps over half a UI leaves an opening over 3/4 of the UI
    pulse = np.interp(np.arange(64) * STEP, [0, 2 * UI, 2.5 * UI, 3 * UI, 3.5 * UI, 40 * UI],
                      [0, 0, 0.3, 0.3, 0, 0])
    result = link_budget.eye(pulse, STEP, UI)
    print(f"ramped tap: width {result['width_ui']:.3f} UI")
    assert 0.2 < result["width_ui"] < 0.9


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_worst_offset(order):
    data = json.loads(SMALL.read_text())
    offsets = [0.001, -0.009, 0.002, 0.0, 0.0, 0.0, 0.0, 0.003]
    data["sampler"]["offsets_v"] = offsets[::order]
    data["ctle"]["offset_v"] = [0.0] * 8
    rows = link_budget.budget(data)
    first = rows[0]
    assert first["voltage_margin_v"] == pytest.approx(first["height_v"] / 2 - 0.009 - 7.034 * 0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_ctle_offset_moves_every_threshold(order):
    data = json.loads(SMALL.read_text())
    data["sampler"]["offsets_v"] = [0.004, -0.006, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0][::order]
    data["ctle"]["offset_v"] = [0.003] + [0.0] * 7
    rows = link_budget.budget(data)
    # code 0: thresholds 0.004 and -0.006 seen through +3 mV become 0.001 and -0.009
    assert rows[0]["voltage_margin_v"] == pytest.approx(rows[0]["height_v"] / 2 - 0.009
                                                        - 7.034 * 0.001)
    assert rows[1]["voltage_margin_v"] == pytest.approx(rows[1]["height_v"] / 2 - 0.006
                                                        - 7.034 * 0.001)


def test_small_case_known_answer():
    rows = link_budget.budget(link_budget.load(SMALL))
    print(link_budget.table(rows[:3]))
    assert len(rows) == 24
    assert [row["code"] for row in rows[:8]] == list(range(8))
    # code k is a clean tap of 0.1 (k + 1) V through a gain of 0.8
    for row in rows[:8]:
        assert row["height_v"] == pytest.approx(2 * 0.8 * 0.1 * (row["code"] + 1), rel=1e-6)
    # the -8 mV sampler seen through the CTLE's +4 mV at code 0
    assert rows[0]["voltage_margin_v"] == pytest.approx(0.08 - 0.012 - 7.034 * 0.001, rel=1e-6)


@pytest.mark.parametrize("remove", [("sampler", "offsets_v"), ("ctle", "offset_v"),
                                    ("pulse", "channel_28db"),
                                    ("dc_transfer", "codes"), ("unit_interval_s",)])
def test_missing_field_fails(remove):
    data = copy.deepcopy(json.loads(SMALL.read_text()))
    target = data
    for key in remove[:-1]:
        target = target[key]
    del target[remove[-1]]
    with pytest.raises(BudgetError):
        link_budget.budget(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "measurements.json"
    path.write_text(SMALL.read_text()[:200])
    with pytest.raises(BudgetError):
        link_budget.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        link_budget.load(tmp_path / "none.json")


def test_garbled_pulse_fails():
    data = json.loads(SMALL.read_text())
    data["pulse"]["channel_14db"]["codes"][3][2] = "high"
    with pytest.raises((BudgetError, ValueError)):
        link_budget.budget(data)

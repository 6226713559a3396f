"""CTLE offset spread statistics"""

import importlib.util
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ctle_offset_spread.py"
HALF_SIGMA = ROOT / "tests" / "faults" / "ctle_offset_spread_sigma.patch"

# Offsets with a hand-worked spread
# Code 7 holds 1, 2, 3, 4 and -5 mV: mean 1, squares about it 0, 1, 4, 9 and 36, so sigma is sqrt(50 / 4).
KNOWN = [{0: 0.5, 3: 1.0, 7: 1.0}, {0: -0.5, 3: 1.0, 7: 2.0}, {0: 0.5, 3: 1.0, 7: 3.0},
         {0: -0.5, 3: 1.0, 7: 4.0}, {0: 0.0, 3: 1.0, 7: -5.0}]
EXPECTED = {0: (0.0, math.sqrt(1.0 / 4), 0.5), 3: (1.0, 0.0, 1.0), 7: (1.0, math.sqrt(50.0 / 4), 5.0)}


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def known_answer_holds(module):
    """True when the summary of KNOWN prints the hand-worked mean, sigma and worst of every code."""
    lines = module.summary(KNOWN)
    print("\n".join(lines))
    for code, line in zip(module.CODES, lines):
        mean, sigma, worst = EXPECTED[code]
        expected = (f"code {code}: 5 seeds, mean {mean:+.3f} mV, sigma {sigma:.3f} mV, "
                    f"worst {worst:.3f} mV")
        if line != expected:
            return False
    return True


@pytest.fixture(scope="module")
def spread():
    return load(SCRIPT, "ctle_offset_spread")


def log_of(values, withheld=False):
    lines = ["Circuit: ctle input-referred offset"]
    lines += [f"offset_mv_c{code} = {value}" for code, value in values.items()]
    lines.append("offset_max_mv withheld, 2 of 3 codes judged" if withheld else "offset_max_mv = 9.9")
    return "\n".join(lines)


def test_known_answer(spread):
    assert known_answer_holds(spread)


def test_half_sigma_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not on the path, so the planted bug can't be applied"
    copy = tmp_path / "benches"
    copy.mkdir()
    shutil.copy(SCRIPT, copy)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(HALF_SIGMA)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    planted = load(copy / SCRIPT.name, "ctle_offset_spread_half_sigma")
    assert planted.spread([1.0, 3.0])[2] == pytest.approx(math.sqrt(2) / 2)
    assert not known_answer_holds(planted)


def test_offsets_are_read(spread):
    assert spread.offsets(log_of({0: "-1.5", 3: "2.25", 7: "3e-1"})) == {0: -1.5, 3: 2.25, 7: 0.3}


@pytest.mark.parametrize("values, withheld, message", [
    ({0: "1.0", 3: "2.0"}, False, "no offset printed for code 7"),
    ({0: "1.0", 3: "2.0", 7: "nan mV"}, False, "unreadable offset line"),
    ({0: "1.0", 3: "abc", 7: "2.0"}, False, "unreadable offset line"),
    ({0: "1.0", 3: "2.0", 7: "3.0"}, True, "withheld offset_max_mv"),
    ({}, False, "no offset printed for code 0, 3, 7"),
])
def test_missing_or_garbled_output_fails(spread, values, withheld, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.offsets(log_of(values, withheld))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_too_few_or_bad_values_fail(spread, values):
    with pytest.raises(spread.SpreadError):
        spread.spread(values)


def test_seed_lists(spread):
    assert spread.seeds("1-3,101-102,7") == [1, 2, 3, 101, 102, 7]
    assert not set(spread.ROW_SEEDS) & set(spread.OTHER_SEEDS)
    assert len(spread.ROW_SEEDS) == len(spread.OTHER_SEEDS) == 30

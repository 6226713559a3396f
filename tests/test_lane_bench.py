"""Lane bench helpers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from rxmeas.ngspice import BenchError  # noqa: E402


def ring(rows=None):
    # quadratic rows f = a + b*fine + c*fine^2, a different curve in every band
    fine = np.array([0.0, 64.0, 127.0])
    rows = rows if rows is not None else [300e6 + 5e6 * band + 1.2e6 * fine - 2e3 * fine ** 2
                                          for band in range(16)]
    return {"fine_codes": [0, 64, 127], "frequency_hz": [list(row) for row in rows]}


@pytest.mark.parametrize("band,fine", [(0, 0), (9, 71), (15, 127), (3, 33)])
def test_table_frequency_follows_the_quadratic(band, fine):
    print(f"checking band {band}, fine {fine}")
    expected = 300e6 + 5e6 * band + 1.2e6 * fine - 2e3 * fine ** 2
    assert lane.table_code_frequency(ring(), band, fine) == pytest.approx(expected, rel=1e-9)


def test_table_frequency_is_not_linear_between_points():
    # a linear read at fine 32 would miss the curvature by 2e3 * 32 * 32 Hz
    linear = np.interp(32, [0, 64, 127], ring()["frequency_hz"][4])
    quadratic = lane.table_code_frequency(ring(), 4, 32)
    assert abs(quadratic - linear) > 1e6


def test_table_frequency_refuses_outside_codes():
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(), 16, 64)
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(), 3, 128)


def test_table_frequency_refuses_a_damaged_table():
    rows = ring()["frequency_hz"]
    rows[5][1] = float("nan")
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(rows), 5, 64)
    with pytest.raises(BenchError):
        lane.table_code_frequency({"fine_codes": [0, 64, 127], "frequency_hz": rows[:15]}, 2, 64)

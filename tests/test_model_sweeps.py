"""Model sweep helpers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sweeps  # noqa: E402


def table_file(tmp_path, rows):
    lines = ["# test table"]
    lines += [f"ring_band_{band} 3 " + " ".join(f"{value:.12g}" for value in row)
              for band, row in enumerate(rows)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def geometric_rows(step=0.05, base=300e6):
    return [[0.9 * base * (1 + step) ** band, base * (1 + step) ** band,
             1.1 * base * (1 + step) ** band] for band in range(16)]


def test_band_step_of_a_geometric_table(tmp_path):
    print("reading a table with a 5% band step")
    table = sweeps.read_table(table_file(tmp_path, geometric_rows(0.05)))
    assert sweeps.band_step(table) == pytest.approx(0.05, rel=1e-6)


def test_shift_scales_span_one_band_step_each_way():
    scales = sweeps.shift_scales(0.04, steps=16)
    assert len(scales) == 33
    assert scales[0] == pytest.approx(1 / 1.04)
    assert scales[16] == pytest.approx(1.0)
    assert scales[-1] == pytest.approx(1.04)
    assert np.all(np.diff(scales) > 0)


def test_table_that_falls_is_refused(tmp_path):
    rows = geometric_rows()
    rows[7], rows[8] = rows[8], rows[7]
    with pytest.raises(sweeps.SweepError):
        sweeps.band_step(sweeps.read_table(table_file(tmp_path, rows)))


def test_missing_or_garbled_band_is_refused(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(table_file(tmp_path, geometric_rows()[:15]))
    path = table_file(tmp_path, geometric_rows())
    path.write_text(path.read_text().replace("ring_band_3 3 ", "ring_band_3 3 x"))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(path)


GOOD = {"locked": 1, "lock_time_us": 33.0, "prbs_errors": 0, "lock_drops": 0, "fine": 70}


@pytest.mark.parametrize("change,reason", [
    ({"locked": 0}, "no lock"),
    ({"lock_time_us": 50.5}, "lock at 50.50 us"),
    ({"prbs_errors": 3}, "3 errors after lock"),
    ({"lock_drops": 1}, "1 lock drops"),
    ({"fine": 15}, "fine code 15 outside 16 to 111"),
    ({"fine": 112}, "fine code 112 outside 16 to 111"),
])
def test_judge_lock_names_each_failure(change, reason):
    assert sweeps.judge_lock(dict(GOOD, **change)) == [reason]


def test_judge_lock_passes_a_good_run_at_the_window_edges():
    assert sweeps.judge_lock(GOOD) == []
    assert sweeps.judge_lock(dict(GOOD, fine=16, lock_time_us=50.0)) == []
    assert sweeps.judge_lock(dict(GOOD, fine=111)) == []

"""Lane bench helpers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from rxmeas.measure import MeasurementError  # noqa: E402
from rxmeas.ngspice import BenchError  # noqa: E402


def ring(rows=None):
    # quadratic rows f = a + b*fine + c*fine^2, a different curve in every band
    fine = np.array([0.0, 128.0, 255.0])
    rows = rows if rows is not None else [300e6 + 5e6 * band + 0.6e6 * fine - 500 * fine ** 2
                                          for band in range(16)]
    return {"fine_codes": [0, 128, 255], "frequency_hz": [list(row) for row in rows]}


@pytest.mark.parametrize("band,fine", [(0, 0), (9, 142), (15, 255), (3, 66)])
def test_table_frequency_follows_the_quadratic(band, fine):
    print(f"checking band {band}, fine {fine}")
    expected = 300e6 + 5e6 * band + 0.6e6 * fine - 500 * fine ** 2
    assert lane.table_code_frequency(ring(), band, fine) == pytest.approx(expected, rel=1e-9)


def test_table_frequency_is_not_linear_between_points():
    # a linear read at fine 64 would miss the curvature by 500 * 64 * 64 Hz
    linear = np.interp(64, [0, 128, 255], ring()["frequency_hz"][4])
    quadratic = lane.table_code_frequency(ring(), 4, 64)
    assert abs(quadratic - linear) > 1e6


def test_table_frequency_refuses_outside_codes():
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(), 16, 128)
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(), 3, 256)


def test_table_frequency_refuses_a_damaged_table():
    rows = ring()["frequency_hz"]
    rows[5][1] = float("nan")
    with pytest.raises(BenchError):
        lane.table_code_frequency(ring(rows), 5, 128)
    with pytest.raises(BenchError):
        lane.table_code_frequency({"fine_codes": [0, 128, 255], "frequency_hz": rows[:15]}, 2, 128)


# ring frequency of the lane's quiet bits

def clock(frequency, after=None, stop=40e-9, vdd=1.2):
    # a square-ish clock of the given frequency, at another frequency after pd_en
    time = np.arange(0.0, stop, 2e-12)
    phase = 2 * np.pi * frequency * time
    if after is not None:
        enable = lane.QUIET_BITS * lane.UNIT_INTERVAL
        phase = np.where(time < enable, phase, 2 * np.pi * (frequency * enable
                                                             + after * (time - enable)))
    return time, {"ck0": vdd / 2 * (1 + np.tanh(4 * np.sin(phase)))}


def test_quiet_frequency_reads_the_window_before_pd_en():
    env = {"vdd": 1.2}
    time, values = clock(400.2e6, after=430e6)
    assert lane.quiet_frequency(env, time, values) == pytest.approx(400.2e6, rel=2e-4)
    time, values = clock(200e6)
    assert lane.quiet_frequency(env, time, values) == pytest.approx(200e6, rel=2e-4)


def test_quiet_frequency_refuses_a_run_without_its_window():
    time, values = clock(400e6, stop=15e-9)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        lane.quiet_frequency({"vdd": 1.2}, time, values)


# what the lane bench measures

class Stop(Exception):
    pass


def test_lane_runs_at_the_niceness_it_was_started_with(monkeypatch, tmp_path):
    import model
    asked = []

    def fake_nice(increment):
        asked.append(increment)
        return 0

    def fake_blocks(env, channels=tuple(model.CHANNELS), check=True):
        raise Stop

    monkeypatch.setattr(lane.os, "nice", fake_nice)
    monkeypatch.setattr(model, "measure_blocks", fake_blocks)
    env = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "folder": tmp_path}
    with pytest.raises(Stop):
        lane.main_lane(env)
    print(f"lane asked os.nice for {asked}")
    assert all(increment == 0 for increment in asked)


def test_lane_measures_the_14db_pulses_alone_and_no_pulse_check(monkeypatch, tmp_path):
    import model
    asked = {}

    def fake_blocks(env, channels=tuple(model.CHANNELS), check=True):
        asked.update(channels=channels, check=check)
        raise Stop

    monkeypatch.setattr(model, "measure_blocks", fake_blocks)
    env = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "folder": tmp_path}
    with pytest.raises(Stop):
        lane.main_lane(env)
    print(f"lane asked for {asked}")
    assert asked == {"channels": ("channel_14db",), "check": False}
    assert set(lane.LANE_CHANNELS) <= set(model.CHANNELS)

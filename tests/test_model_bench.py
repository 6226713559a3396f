"""Model bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelBenchError  # noqa: E402

UI = model.UNIT_INTERVAL


# pulse response from H(f)

def ramp_response(time, tau, edge):
    """Single-pole response to a ramp that rises by 1 every edge seconds from t = 0."""
    time = np.maximum(time, 0.0)
    return (time - tau + tau * np.exp(-time / tau)) / edge


def analytic_pulse(time, tau, delay=0.0, amplitude=model.PULSE_EMF, edge=model.EDGE_DURATION):
    time = time - delay
    return amplitude * (ramp_response(time, tau, edge) - ramp_response(time - edge, tau, edge)
                        - ramp_response(time - UI, tau, edge)
                        + ramp_response(time - UI - edge, tau, edge))


def single_pole(corner, delay=0.0):
    spacing, count = model.frequency_grid()
    frequency = spacing * np.arange(count + 1)
    return spacing, (np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / corner))


@pytest.mark.parametrize("corner, delay", [(1e9, 0.0), (0.5e9, 5e-9), (2e9, 12e-9)])
def test_pulse_of_single_pole_matches_analytic(corner, delay):
    spacing, response = single_pole(corner, delay)
    pulse = model.pulse_from_response(response, spacing, model.PULSE_POINTS)
    time = np.arange(model.PULSE_POINTS) * model.PULSE_STEP
    expected = analytic_pulse(time, 1 / (2 * np.pi * corner), delay)
    print(f"corner {corner:g} Hz, delay {delay:g} s: peak {pulse.max():.4f} V, "
          f"expected {expected.max():.4f} V")
    assert np.max(np.abs(pulse - expected)) < 0.01 * expected.max()
    assert abs(time[np.argmax(pulse)] - time[np.argmax(expected)]) <= model.PULSE_STEP


def test_pulse_area_is_emf_times_ui_times_dc_gain():
    spacing, response = single_pole(1e9)
    pulse = model.pulse_from_response(0.5 * response, spacing, model.PULSE_POINTS)
    area = pulse.sum() * model.PULSE_STEP
    assert area == pytest.approx(0.5 * model.PULSE_EMF * UI, rel=1e-3)


def test_inverted_response_gives_negative_pulse():
    spacing, response = single_pole(1e9)
    pulse = model.pulse_from_response(-response, spacing, model.PULSE_POINTS)
    assert pulse.min() < -0.3 and pulse.max() < 0.01


@pytest.mark.parametrize("response", [[1.0], [1.0, np.nan, 0.5], np.ones(5000)])
def test_pulse_rejects_bad_response(response):
    spacing, _ = model.frequency_grid()
    with pytest.raises(ModelBenchError):
        model.pulse_from_response(np.asarray(response, dtype=complex), spacing, model.PULSE_POINTS)


def test_superposition_of_two_bits():
    pulse = np.zeros(200)
    pulse[10:20] = 1.0
    total = model.superpose(pulse, [1, -1], model.PULSE_STEP)
    assert total[15] == 1.0
    assert total[15 + 32] == -1.0
    assert total[100] == 0.0


# dc transfer

def test_dc_curve_fits_small_signal_gain():
    vin = np.linspace(-0.6, 0.6, 241)
    vout = 0.5 * np.tanh(2.0 * vin / 0.5) + 0.003
    curve = model.dc_curve(vin, vout)
    print(f"fitted gain {curve['gain']:.4f}")
    assert curve["gain"] == pytest.approx(2.0, rel=1e-3)
    assert curve["linear_v"][-1] == pytest.approx(1.2, rel=1e-3)
    assert curve["output_v"][120] == pytest.approx(0.0, abs=1e-9)
    assert model.transfer(curve, 5.0) == pytest.approx(curve["output_v"][-1])


@pytest.mark.parametrize("vin, vout", [
    (np.linspace(-0.6, 0.6, 241), -np.tanh(np.linspace(-0.6, 0.6, 241))),
    (np.linspace(0.6, -0.6, 241), np.tanh(np.linspace(0.6, -0.6, 241))),
    (np.linspace(-0.6, 0.6, 4), np.linspace(-0.6, 0.6, 4)),
    (np.linspace(-0.6, 0.6, 241), np.sin(10 * np.linspace(-0.6, 0.6, 241))),
])
def test_dc_curve_rejects_swapped_or_garbled(vin, vout):
    with pytest.raises(ModelBenchError):
        model.dc_curve(vin, vout)


# noise

def test_white_noise_integrates_to_density_times_root_band():
    frequency = np.linspace(1e6, 10e9, 1001)
    assert model.integrated_noise(frequency, np.full(1001, 10e-9)) == pytest.approx(
        10e-9 * np.sqrt(10e9 - 1e6), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e6, 2e6, 3e6], [1e-9, -1e-9, 1e-9]),
    ([1e6, 3e6, 2e6], [1e-9, 1e-9, 1e-9]),
    ([1e6], [1e-9]),
    ([1e6, 2e6], [1e-9, np.inf]),
])
def test_noise_rejects_garbled_density(frequency, density):
    with pytest.raises(ModelBenchError):
        model.integrated_noise(frequency, density)


# ring table

RISING = [[250e6, 280e6, 300e6], [270e6, 310e6, 330e6]]
FALLING = [[300e6, 280e6, 250e6], [330e6, 310e6, 270e6]]


@pytest.mark.parametrize("table", [RISING, FALLING])
def test_table_interpolates_each_segment(table):
    row = table[0]
    low, middle, top = model.FINE_CODES
    assert model.table_frequency(table, 0, (low + middle) / 2) == pytest.approx((row[0] + row[1]) / 2)
    assert model.table_frequency(table, 0, (middle + top) / 2) == pytest.approx((row[1] + row[2]) / 2)
    assert model.table_frequency(table, 1, top) == table[1][2]


@pytest.mark.parametrize("table, band, fine", [
    (RISING, 2, 0), (RISING, 0, model.FINE_CODES[-1] + 1), (RISING, 0, -1),
    ([[250e6, np.nan, 300e6]], 0, 10), ([[250e6, 300e6]], 0, 10), ([[0.0, 1e6, 2e6]], 0, 0),
])
def test_table_rejects_bad_lookup(table, band, fine):
    with pytest.raises(ModelBenchError):
        model.table_frequency(table, band, fine)


# pd vote patterns

def votes(levels):
    data = [levels[f"rd{k}"] for k in range(4)]
    edges = [levels[f"re{k}"] for k in range(4)]
    result = []
    for k in range(4):
        after = data[(k + 1) % 4]
        if data[k] == after:
            result.append(0)
        else:
            result.append(1 if edges[k] == after else -1)
    return result


def test_vote_patterns():
    assert votes(model.first_rank_levels("late")) == [1, 1, 1, 1]
    assert votes(model.first_rank_levels("early")) == [-1, -1, -1, -1]
    assert votes(model.first_rank_levels(None)) == [0, 0, 0, 0]
    with pytest.raises(ModelBenchError):
        model.first_rank_levels("both")


# latencies

def netlists():
    cells = ROOT / "cells"
    return ((cells / "pd.spice").read_text() + (cells / "demux.spice").read_text(),
            (ROOT / "lane" / "lane.spice").read_text())


def test_latencies_of_the_netlists():
    netlist, lane = netlists()
    assert model.latencies(netlist, lane) == (9, 24)


def test_later_vote_clock_adds_phases():
    netlist, lane = netlists()
    moved = netlist
    clocks = [("ph2", "ph4"), ("ph4", "ph6"), ("ph6", "ph0"), ("ph0", "ph2")]
    for k, (old, new) in enumerate(clocks):
        moved = moved.replace(f"Xup{k} late{k} {old} ", f"Xup{k} late{k} {new} ")
    assert model.latencies(moved, lane)[0] == 11


def test_latencies_fail_on_missing_flops():
    netlist, lane = netlists()
    with pytest.raises(ModelBenchError):
        model.latencies(netlist.replace("Xup0 late0", "Xup0 lateX"), lane)
    with pytest.raises(ModelBenchError):
        model.latencies(netlist, "")


# timing waveforms

def square(time, period, delay, vdd=1.2, edge=20e-12):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, vdd, 0.0) * (time >= delay)


def test_decision_time_of_a_delayed_output():
    time = np.arange(0, 12e-9, 1e-12)
    period = 2.5e-9
    clock = square(time, period, 0.5e-9)
    output = np.interp(time - 0.3e-9, time, square(time, 2 * period, 0.5e-9))
    delay = model.decision_time(time, clock, output, 1.2, start=1e-9)
    assert delay == pytest.approx(0.3e-9, abs=2e-12)


def test_decision_time_fails_without_decisions():
    time = np.arange(0, 12e-9, 1e-12)
    clock = square(time, 2.5e-9, 0.5e-9)
    with pytest.raises(ModelBenchError):
        model.decision_time(time, clock, np.zeros_like(time), 1.2, start=1e-9)


# model results

def test_lock_time_takes_stop_time_without_lock():
    assert model.lock_time({"locked": 1, "lock_time_us": 31.5}, 110.0) == 31.5
    assert model.lock_time({"locked": 0, "simulated_us": 110.05}, 110.0) == 110.05
    assert model.lock_time({"locked": 0}, 110.0) == 110.0


@pytest.mark.parametrize("text", ["0 0.1\n1e-12\n", "0 0.1\n1e-12 x\n", "0 0.1\n0 0.2\n", ""])
def test_wave_reader_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ModelBenchError):
        model.read_wave(path)


def test_wave_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(OSError):
        model.read_wave(tmp_path / "absent.txt")


def test_wire_loads_ground_unused_ports():
    line = model.wire_loads("xw", {"inp": "a", "ctl": "b"})
    fields = line.split()
    assert fields[0] == "xw" and fields[1] == "a" and fields[-1] == "lane_wires"
    assert fields.count("b") == 1 and fields.count("0") == len(fields) - 4
    with pytest.raises(ModelBenchError):
        model.wire_loads("xw", {"nosuchport": "a"})


@pytest.mark.parametrize("table, expected", [
    ([[380e6, 395e6, 410e6], [390e6, 401e6, 420e6]], (1, 233)),
    ([[390e6, 401e6, 420e6], [380e6, 395e6, 410e6]], (0, 233)),
    ([[300e6, 350e6, 398.5e6], [399e6, 420e6, 500e6]], (1, 12)),
    ([[399e6, 420e6, 500e6], [300e6, 350e6, 398.5e6]], (0, 12)),
])
def test_locking_code_prefers_the_search_code(table, expected):
    band, fine = model.locking_code(table)
    print(f"locking code: band {band}, fine {fine}")
    assert band == expected[0] and abs(fine - expected[1]) <= 1


def test_locking_code_fails_out_of_reach():
    with pytest.raises(ModelBenchError):
        model.locking_code([[300e6, 310e6, 320e6], [330e6, 340e6, 350e6]])


# linear range of the dc transfer

def test_linear_swing_sums_cursors_at_the_worst_phase():
    pulse = np.zeros(32 * 6)
    pulse[32 + 5] = 0.4
    pulse[64 + 5] = -0.1
    pulse[96 + 20] = 0.3
    pulses = {"channel_14db": {"step_s": model.PULSE_STEP, "codes": [pulse, 0.5 * pulse]}}
    assert model.linear_swing(pulses) == pytest.approx(0.5)


def test_transfer_reach_takes_the_narrowest_side():
    dc = {"codes": [{"linear_v": [-0.9, 0.0, 0.7]}, {"linear_v": [-0.5, 0.0, 1.2]}]}
    assert model.transfer_reach(dc) == pytest.approx(0.5)


# ngspice runs

def test_ngspice_runs_count_their_own_cpu(tmp_path):
    from rxmeas import ngspice
    deck = tmp_path / "cpu_probe_rc.sp"
    deck.write_text("rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 10p 2u\n.control\nrun\n.endc\n.end\n")
    output, returncode, cpu = ngspice.ngspice(deck, tmp_path)
    assert returncode == 0 and "error" not in output.lower()
    assert cpu > 0 and ngspice.spent("cpu_probe_rc") == pytest.approx(cpu)
    # a deck whose name only starts alike is not counted, as pulse is not pulse_check
    assert ngspice.spent("cpu_probe") == 0
    assert ngspice.spent() >= cpu
    output, returncode, _ = ngspice.ngspice(tmp_path / "absent.sp", tmp_path)
    assert returncode != 0 or "no such file" in output.lower() or "can't" in output.lower()


# ring table from the mid-scale points and the shape bands

def synthetic_point(band, fine, tilt=0.0):
    """A band's frequency times a fine shape whose end ratios move linearly with the band."""
    middle = 290e6 * 1.027 ** band
    low, middle, top = model.FINE_CODES
    shape = {low: 0.895 + tilt * band, middle: 1.0, top: 1.099 - tilt * band}[fine]
    return middle * shape


@pytest.mark.parametrize("tilt", [0.0, 2e-4, -3e-4])
def test_table_from_points_rebuilds_a_table_whose_shape_moves_linearly(tilt):
    points = model.ring_points()
    assert len(points) == len(set(points)) == 24
    assert sum(fine == model.MID_FINE for _, fine in points) == 16
    table = model.table_from_points({p: synthetic_point(*p, tilt) for p in points})
    for band in model.BANDS:
        for index, fine in enumerate(model.FINE_CODES):
            assert table[band][index] == pytest.approx(synthetic_point(band, fine, tilt), rel=1e-12)


def test_table_from_points_keeps_fine_ends_in_order():
    # the lowest code below the middle one and the top code above it in every band, so a swapped end shows
    points = model.ring_points()
    table = model.table_from_points({p: synthetic_point(*p) for p in points})
    assert all(row[0] < row[1] < row[2] for row in table)
    low, top = model.FINE_CODES[0], model.FINE_CODES[-1]
    swapped = {p: synthetic_point(p[0], {low: top, top: low}.get(p[1], p[1])) for p in points}
    assert all(row[0] > row[1] > row[2] for row in model.table_from_points(swapped))


@pytest.mark.parametrize("damage", ["missing", "zero", "nan"])
def test_table_from_points_fails_on_damaged_points(damage):
    measured = {p: synthetic_point(*p) for p in model.ring_points()}
    if damage == "missing":
        del measured[5, model.FINE_CODES[-1]]
    else:
        measured[7, model.MID_FINE] = 0.0 if damage == "zero" else float("nan")
    with pytest.raises(ModelBenchError):
        model.table_from_points(measured)


# linear worst-case eye of the reach channels

def cursor_pulse(cursors, per_ui=4, phase=1):
    """Pulse whose samples at the given phase are the cursors; elsewhere the main one is halved."""
    main = int(np.argmax(cursors))
    pulse = np.zeros(len(cursors) * per_ui)
    for k, value in enumerate(cursors):
        pulse[k * per_ui:(k + 1) * per_ui] = 0.5 * value if k == main else value
        pulse[k * per_ui + phase] = value
    return pulse


def test_linear_eye_of_known_cursors():
    pulse = cursor_pulse([0.0, 0.02, 0.30, 0.05, -0.03, 0.0])
    print(f"eye {model.linear_eye(pulse, 4) * 1e3:.1f} mV")
    assert model.linear_eye(pulse, 4) == pytest.approx(2 * (0.30 - 0.10))


def test_linear_eye_shut_by_its_cursors():
    # every phase of a UI holds the same cursor, so no phase opens
    pulse = np.repeat([0.05, 0.10, 0.12, 0.08, -0.06, 0.02], 4)
    assert model.linear_eye(pulse, 4) == pytest.approx(2 * (0.12 - 0.31))


@pytest.mark.parametrize("pulse", [np.zeros(3), np.full(16, np.nan), np.ones((4, 4))])
def test_linear_eye_refuses_a_garbled_pulse(pulse):
    with pytest.raises(ModelBenchError):
        model.linear_eye(pulse, 4)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_reach_eyes_give_the_top_code_and_the_best(order):
    mains = [0.10, 0.14, 0.18, 0.22, 0.26, 0.30, 0.34, 0.38]
    if order == "falling":
        mains = mains[::-1]
    codes = [list(cursor_pulse([0.0, 0.05, main, 0.05, 0.0], per_ui=32, phase=5))
             for main in mains]
    entry = {"step_s": UI / 32, "codes": codes}
    figures = dict(model.reach_eyes("42db", entry))
    print(figures)
    top = 1e3 * 2 * (mains[7] - 0.10)
    best = 1e3 * 2 * (max(mains) - 0.10)
    assert figures["linear_eye_mv_42db_c7"] == pytest.approx(top)
    assert figures["linear_eye_best_mv_42db"] == pytest.approx(best)
    assert figures["linear_eye_best_code_42db"] == (7 if order == "rising" else 0)


def test_reach_eyes_need_every_code():
    entry = {"step_s": UI / 32, "codes": [list(cursor_pulse([0.0, 0.3, 0.0], 32, 5))] * 7}
    with pytest.raises(ModelBenchError, match="7 codes"):
        model.reach_eyes("42db", entry)


def test_reach_channels_by_role():
    assert model.BEYOND_REACH_CHANNEL == "42db"
    assert model.EDGE_OF_REACH_CHANNEL == "28db"
    assert f"channel_{model.BEYOND_REACH_CHANNEL}" in model.CHANNELS
    assert f"channel_{model.EDGE_OF_REACH_CHANNEL}" in model.CHANNELS


# model runs only on measured channels

def test_run_cases_refuses_a_channel_that_was_not_measured(tmp_path, monkeypatch):
    params = tmp_path / "params.txt"
    params.write_text("# Generated by model/params.py\n# corner tt, 1.2 V, 27 C\n"
                      f"{model.MEASURED_LINE}14db; the lines of 18db, 28db, 42db repeat\n")
    monkeypatch.setitem(model._compiled, "model", "no binary")
    with pytest.raises(ModelBenchError, match="no measured tables of 28db 42db"):
        model.run_cases({}, params, [{"channel": "14db"}, {"channel": "42db"},
                                     {"channel": "28db"}])
    assert model.measured_channels(params) == ["14db"]


def test_measured_channels_default_to_every_channel(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# Generated by model/params.py\n# corner tt, 1.2 V, 27 C\n")
    assert model.measured_channels(params) == ["14db", "18db", "28db", "42db"]


@pytest.mark.parametrize("channels", [("channel_18db",), ("channel_14db", "channel_60db")])
def test_front_end_refuses_a_channel_set_without_the_14db_channel(channels):
    with pytest.raises(ModelBenchError, match="14 dB channel"):
        model.measure_front({}, channels)

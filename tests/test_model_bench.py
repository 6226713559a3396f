"""Model bench measurement tests"""

import pathlib
import subprocess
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


# mismatch header

CORNER_HEADER = """* ss
.lib {kit}/cornerMOSlv.lib mos_ss
.lib {kit}/cornerMOShv.lib mos_ss
.lib {kit}/cornerRES.lib res_wcs
.lib {kit}/cornerCAP.lib cap_wcs
.lib {kit}/cornerHBT.lib hbt_wcs
.lib {kit}/cornerDIO.lib dio_ss
.option seed=1 method=gear maxord=2
.temp 105
"""


def fake_kit(folder, twins=True):
    """Corner libraries holding the ss and wcs sections, with or without their mismatch twins."""
    for library, section in (("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"),
                             ("cornerRES.lib", "res_wcs"), ("cornerCAP.lib", "cap_wcs"),
                             ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")):
        text = f".LIB {section}\n.ENDL {section}\n"
        if twins and library != "cornerDIO.lib":
            text += f".LIB {section}_mismatch\n.ENDL {section}_mismatch\n"
        (folder / library).write_text(text)
    return CORNER_HEADER.format(kit=folder)


def test_mismatch_header_swaps_every_library_and_sets_the_seed(tmp_path):
    header = model.mismatch_header(fake_kit(tmp_path), 23)
    print(header)
    libraries = [line.split()[2] for line in header.splitlines() if line.startswith(".lib")]
    assert libraries == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch",
                         "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]
    assert ".option method=gear maxord=2" in header
    assert [line for line in header.splitlines() if "seed" in line] == [".option seed=23"]
    assert ".temp 105" in header


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("mos_ss\n", "mos_ss_mismatch\n", 1),
    lambda text: "\n".join(line for line in text.splitlines() if "cornerRES" not in line),
    lambda text: text + text.splitlines()[1] + "\n",
])
def test_mismatch_header_fails_without_a_clean_swap(tmp_path, damage):
    with pytest.raises(ModelBenchError):
        model.mismatch_header(damage(fake_kit(tmp_path)), 23)


def test_mismatch_header_fails_without_the_kit_section(tmp_path):
    with pytest.raises(ModelBenchError, match="no section"):
        model.mismatch_header(fake_kit(tmp_path, twins=False), 23)


def mismatch_pair(folder, seed):
    """Gate voltages of two equal diode-connected devices at equal currents."""
    import plain_ngspice
    kit = plain_ngspice.kit_folder()
    header = "\n".join(plain_ngspice.header(kit)) + "\n"
    if seed is not None:
        header = model.mismatch_header(header, seed)
    osdi = "\n".join(f"osdi {kit / 'osdi' / name}" for name in plain_ngspice.OSDI_MODELS)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi + "\n")
    deck = ["mismatch pair", header, "i1 0 a 20u", "i2 0 b 20u",
            "xa a a 0 0 sg13_lv_nmos w=1u l=0.13u", "xb b b 0 0 sg13_lv_nmos w=1u l=0.13u",
            ".control", "op", "let difference = (v(a) - v(b))*1000",
            'echo "difference_mv = $&difference"', ".endc", ".end"]
    (folder / "pair.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return plain_ngspice.figures(result.stdout)["difference_mv"]


def test_mismatch_header_draws_per_device_and_per_seed(tmp_path):
    # one draw of a 0.13 um2 pair has a sigma near 15 mV, so two seeds differ plainly
    differences = {}
    for seed in (None, 7, 8):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        differences[seed] = mismatch_pair(folder, seed)
    print(f"pair difference in mV by seed: {differences}")
    assert differences[None] == pytest.approx(0.0, abs=1e-6)
    assert abs(differences[7]) > 0.5 and abs(differences[8]) > 0.5
    assert abs(differences[7] - differences[8]) > 0.5
    folder = tmp_path / "again"
    folder.mkdir()
    assert mismatch_pair(folder, 7) == pytest.approx(differences[7], abs=1e-6)


# sampler offsets

def offset_log(values, span=model.OFFSET_SPAN, width=2 * model.OFFSET_SPAN / 2 ** 9):
    return "\n".join(f"sampler offset {name} {value:g} {value - width / 2:g} {value + width / 2:g}"
                     for name, value in values.items()) + "\n"


def test_sampler_offsets_in_phase_order():
    values = {name: 0.001 * (k + 1) * (-1) ** k for k, name in enumerate(model.SAMPLER_PHASE)}
    shuffled = dict(reversed(list(values.items())))
    offsets = model.sampler_offsets_from(offset_log(shuffled))
    assert offsets == pytest.approx([0.001, -0.002, 0.003, -0.004, 0.005, -0.006, 0.007, -0.008])


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("sampler offset e2", "sampler offset x2"),
    lambda log: "\n".join(log.splitlines()[:-1]),
    lambda log: log + "sampler offset: undecided d1 at 0.001\n",
    lambda log: log.replace("sampler offset d0 0.001", "sampler offset d0 one"),
    lambda log: log + offset_log({"d3": 0.002}),
])
def test_sampler_offsets_fail_on_garbled_logs(damage):
    values = {name: 0.001 * k for k, name in enumerate(model.SAMPLER_PHASE, start=1)}
    with pytest.raises(ModelBenchError):
        model.sampler_offsets_from(damage(offset_log(values)))


def test_sampler_offset_at_the_range_edge_fails():
    # a sampler beyond the range never moves its upper end, in either direction
    values = {name: 0.001 * k for k, name in enumerate(model.SAMPLER_PHASE)}
    width = 2 * model.OFFSET_SPAN / 2 ** 9
    for low, high in ((model.OFFSET_SPAN - width, model.OFFSET_SPAN),
                      (-model.OFFSET_SPAN, -model.OFFSET_SPAN + width)):
        log = offset_log(values).replace(
            "sampler offset e1 0.003 ", f"sampler offset e1 {(low + high) / 2:g} {low:g} {high:g} #")
        log = "\n".join(line.split(" #")[0] for line in log.splitlines()) + "\n"
        with pytest.raises(ModelBenchError, match="edge"):
            model.sampler_offsets_from(log)


def test_equal_offsets_mean_no_mismatch():
    assert model.offsets_differ([0.001, -0.002, 0.0]) == pytest.approx(0.003)
    with pytest.raises(ModelBenchError, match="no mismatch"):
        model.offsets_differ([0.0012] * 8)


# ctle offset

def ctle_log(outputs, gains):
    return "".join(f"ctle offset code {code} output {output:g} gain {gain:g}\n"
                   for code, (output, gain) in enumerate(zip(outputs, gains)))


def test_ctle_offset_refers_the_output_to_the_pins():
    outputs = [0.004, -0.003, 0.002, 0.0, 0.001, -0.0005, 0.0008, -0.002]
    gains = [2.0, 1.6, 1.4, 1.25, 1.1, 1.0, 0.9, 0.8]
    result = model.ctle_offsets_from(ctle_log(outputs, gains))
    assert result["output_v"] == pytest.approx(outputs)
    assert result["input_v"] == pytest.approx([0.002, -0.001875, 0.00142857, 0.0, 0.000909091,
                                               -0.0005, 0.000888889, -0.0025], rel=1e-5)


@pytest.mark.parametrize("damage", [
    lambda log: "\n".join(log.splitlines()[:-1]) + "\n",
    lambda log: log.replace("gain 1.1", "gain 0.01"),
    lambda log: log.replace("gain 1.1", "gain -1.1"),
    lambda log: log.replace("output 0.001 ", "output 0.9 "),
    lambda log: log.replace("output 0.001 ", "output nan "),
    lambda log: log.replace("code 3", "code 2"),
])
def test_ctle_offset_fails_on_garbled_logs(damage):
    log = ctle_log([0.004, -0.003, 0.002, 0.0, 0.001, -0.0005, 0.0008, -0.002],
                   [2.0, 1.6, 1.4, 1.25, 1.1, 1.0, 0.9, 0.8])
    with pytest.raises(ModelBenchError):
        model.ctle_offsets_from(damage(log))


# latencies from a transient

SPACING = 1 / (8 * model.RING_TARGET)
FIRST_EVENT_S = 2.0e-9


def synthetic_latency_run(vote_latency, demux_latency, step, vote_leg=None, stop=14e-9):
    """Waveforms of a slice that follows the model's counting, with one fall of the data at step.

    The ring's events fall every SPACING from FIRST_EVENT_S, ck200 falls
    0.3 ns after every other ph0, and outputs move 0.1 to 0.3 ns after their
    clock. vote_leg forces the vote onto another flop.
    """
    vdd = 1.2
    time = np.arange(0, stop, 2e-12)
    count = int((stop - FIRST_EVENT_S) / SPACING) + 2
    events = FIRST_EVENT_S + SPACING * np.arange(count)
    values = {}
    for phase in model.PHASES:
        wave = np.zeros_like(time)
        for number in range(phase, count, 8):
            wave[(time >= events[number]) & (time < events[number] + 4 * SPACING)] = vdd
        values[f"ck{phase}"] = wave

    def new(number):
        return events[number] >= step

    for name, phase in model.SAMPLER_PHASE.items():
        wave = np.full_like(time, vdd)
        for number in range(phase, count, 8):
            if new(number):
                wave[time >= events[number] + 0.1e-9] = 0.0
        values[name] = wave

    first = next(number for number in range(count) if new(number))
    if first % 2:
        edge, name = first, f"up{(first % 8) // 2}"
    else:
        edge, name = first - 1, f"dn{((first % 8) // 2 - 1) % 4}"
    for flop in (f"{kind}{k}" for kind in ("up", "dn") for k in range(4)):
        values[flop] = np.zeros_like(time)
    name = vote_leg or name
    fire = events[edge + vote_latency] + 0.15e-9
    values[name][(time >= fire) & (time < fire + 8 * SPACING)] = vdd

    ck200 = np.zeros_like(time)
    words = {k: np.full_like(time, vdd) for k in range(8)}
    for number in range(0, count, 16):
        ck200[(time >= events[number] - 8 * SPACING + 0.3e-9)
              & (time < events[number] + 0.3e-9)] = vdd
        for bit in range(8):
            sample = number - demux_latency + 2 * bit
            if sample >= 0 and new(sample):
                words[bit][time >= events[number] + 0.6e-9] = 0.0
    values["ck200"] = ck200
    values.update({f"dw{bit}": wave for bit, wave in words.items()})
    return time, values


@pytest.mark.parametrize("vote_latency, demux_latency", [(9, 24), (11, 24), (9, 32), (10, 16)])
@pytest.mark.parametrize("offset", [0.5, 1.5, 2.5, 3.5])
def test_latencies_of_a_synthetic_run(vote_latency, demux_latency, offset):
    # the data falls half a phase before event 8 + offset - 0.5, on edge and data samplers
    step = FIRST_EVENT_S + (8 + offset) * SPACING
    time, values = synthetic_latency_run(vote_latency, demux_latency, step)
    found = model.latencies_from(time, values, 1.2, step=step, start=FIRST_EVENT_S - 1e-12)
    print(f"vote {vote_latency}, demux {demux_latency}, data falls at {step * 1e9:.3f} ns: "
          f"{found}")
    assert (found["vote"], found["demux"]) == (vote_latency, demux_latency)
    assert found["vote_delay_s"] == pytest.approx(0.15e-9, abs=3e-12)


def test_latency_vote_on_the_wrong_leg_fails():
    step = FIRST_EVENT_S + 9.5 * SPACING
    time, values = synthetic_latency_run(9, 24, step, vote_leg="dn1")
    with pytest.raises(ModelBenchError, match="votes"):
        model.latencies_from(time, values, 1.2, step=step, start=FIRST_EVENT_S - 1e-12)


def test_latency_run_that_ends_before_the_word_fails():
    step = FIRST_EVENT_S + 9.5 * SPACING
    time, values = synthetic_latency_run(9, 24, step, stop=step + 5e-9)
    with pytest.raises(ModelBenchError, match="no dw bit"):
        model.latencies_from(time, values, 1.2, step=step, start=FIRST_EVENT_S - 1e-12)


def test_latency_fails_on_phases_out_of_order():
    step = FIRST_EVENT_S + 9.5 * SPACING
    time, values = synthetic_latency_run(9, 24, step)
    values["ck3"], values["ck4"] = values["ck4"], values["ck3"]
    with pytest.raises(ModelBenchError, match="ring order"):
        model.latencies_from(time, values, 1.2, step=step, start=FIRST_EVENT_S - 1e-12)


# sampler noise bound

def test_noise_bound_of_known_devices():
    # 10 fF falling 0.4 V on 0.4 mA takes 10 ps; 4kT/(gm T) and 2kTC/(gm T)^2 at 300 K
    bound, integration = model.noise_bound(0.8e-3, 3e-3, 0.4, 10e-15, 26.85)
    print(f"bound {bound * 1e3:.4f} mV rms over {integration * 1e12:.2f} ps")
    assert integration == pytest.approx(10e-12, rel=1e-9)
    assert bound == pytest.approx(0.8027e-3, rel=1e-3)
    doubled, _ = model.noise_bound(0.8e-3, 6e-3, 0.4, 10e-15, 26.85)
    assert doubled == pytest.approx(np.sqrt(5.5226e-7 / 2 + 9.204e-8 / 4), rel=1e-3)


@pytest.mark.parametrize("current, gm, threshold, capacitance", [
    (0.0, 3e-3, 0.4, 1e-14), (8e-4, -3e-3, 0.4, 1e-14), (8e-4, 3e-3, np.nan, 1e-14),
    (8e-4, 3e-3, 0.4, 0.0)])
def test_noise_bound_refuses_impossible_devices(current, gm, threshold, capacitance):
    with pytest.raises(ModelBenchError):
        model.noise_bound(current, gm, threshold, capacitance, 27.0)


# what the lane leaves out

@pytest.mark.parametrize("sources", [False, True])
def test_front_end_runs_the_mismatch_decks_only_with_sources(monkeypatch, sources):
    called = []

    def stand_in(name, value):
        def run(*args, **kwargs):
            called.append(name)
            return value
        return run

    response = [np.ones(3, dtype=complex)]
    monkeypatch.setattr(model, "measure_pulses", stand_in("pulse", ({}, {"channel_14db": response})))
    monkeypatch.setattr(model, "measure_dc_transfer", stand_in("dc", ({"codes": []}, 0.85)))
    monkeypatch.setattr(model, "measure_noise", stand_in("noise", 5e-4))
    monkeypatch.setattr(model, "measure_decision_time", stand_in("decision", 4e-10))
    monkeypatch.setattr(model, "measure_sampler_offsets", stand_in("offsets", [0.001] * 8))
    monkeypatch.setattr(model, "measure_noise_bound", stand_in("bound", {"bound_v_rms": 7e-4}))
    monkeypatch.setattr(model, "measure_ctle_offset", stand_in("ctle", {"input_v": [0.0] * 8}))
    front = model.measure_front({}, ("channel_14db",), False, sources)
    print(f"sources {sources}: ran {sorted(called)}")
    extra = {"offsets", "bound", "ctle"}
    assert (extra <= set(called)) == sources and (extra & set(called) == set()) != sources
    assert (front["offsets"] is not None) == sources



def test_latency_word_before_the_fall_must_hold_the_old_level():
    # dw1 reads the operating point's 0 until the word that takes the fall, as when
    # the data falls before the samplers and the demux have settled
    step = FIRST_EVENT_S + 9.5 * SPACING
    time, values = synthetic_latency_run(9, 24, step)
    values["dw1"] = values["dw1"].copy()
    values["dw1"][time < 10e-9] = 0.0
    with pytest.raises(ModelBenchError, match="word before the fall"):
        model.latencies_from(time, values, 1.2, step=step, start=FIRST_EVENT_S - 1e-12)


def test_latency_deck_shunts_every_node_for_its_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "deck_head", lambda env, title, header=None: [title])
    monkeypatch.setattr(model, "clock_part", lambda *args, **kwargs: [])
    lines, _, _ = model.latency_deck({"folder": tmp_path, "vdd": 1.2}, {"band": 8, "fine": 224})
    assert ".options rshunt=1e10" in lines


def test_rounding_keeps_a_limiting_transfer_rising():
    # a limiter's output climbs 0.1 uV a step near 0.62 V, as at ss and -40 C
    output = 0.6224295 + 1e-7 * np.arange(20)
    assert np.all(np.diff(model.rounded(output)) > 0)
    assert model.rounded([1.23456789012]) == [1.23456789]


# supply pushing of the ring

SUPPLY_LOG = ROOT / "tests" / "cases" / "ring_supply_log.txt"


def test_pushing_table_of_a_known_log():
    table = model.pushing_from(SUPPLY_LOG.read_text())
    assert table["frequency_hz"] == pytest.approx([1e5, 2e5, 3e5, 5e5, 1e6, 2e6, 3e6, 5e6, 1e7,
                                                   2e7, 4e7])
    assert table["pct_per_v"] == pytest.approx([48.9, 48.9, 48.8, 48.6, 48.0, 46.0, 43.0, 38.0,
                                                29.0, 18.0, 9.5])
    assert table["figure"] == pytest.approx(48.9)


def test_pushing_lines_may_come_in_any_order():
    lines = SUPPLY_LOG.read_text().splitlines()
    table = model.pushing_from("\n".join(reversed(lines)))
    assert table["pct_per_v"][0] == pytest.approx(48.9)
    assert table["pct_per_v"][-1] == pytest.approx(9.5)


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("pushing 3 4.300000e+01\n", ""), "missing"),
    (lambda text: text.replace("pushing 40 9.500000e+00\n", ""), "missing"),
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("pushing")),
     "missing"),
    (lambda text: text.replace("pushing 2 4.600000e+01", "pushing 2 4.6e+01 %/V"), "garbled"),
    (lambda text: text.replace("pushing 5 3.800000e+01", "pushing 5 nan"), "not finite"),
    (lambda text: text.replace("pushing 5 3.800000e+01", "pushing 5 -"), "garbled"),
    (lambda text: text.replace("pushing 10 2.900000e+01", "pushing 15 2.900000e+01"), "not a point"),
    (lambda text: text.replace("pushing 1 4.800000e+01", "pushing 1 4.8e+01\npushing 1 4.8e+01"),
     "twice"),
    (lambda text: text.replace("supply_pushing_pct_per_v = 4.890000e+01\n", ""), "no supply"),
    (lambda text: text.replace("supply_pushing_pct_per_v = 4.890000e+01", "supply_pushing_pct_per_v = x"),
     "not a number"),
    (lambda text: "", "missing"),
])
def test_pushing_table_fails_when_short_or_garbled(damage, reason):
    with pytest.raises(ModelBenchError, match=reason):
        model.pushing_from(damage(SUPPLY_LOG.read_text()))


def test_supply_deck_takes_the_header_and_netlist_under_its_title(tmp_path):
    deck = tmp_path / "ring_supply.sp"
    deck.write_text("Ring supply pushing\nvx a 0 1\n.end\n")
    env = {"header": "/kit/header.spice", "netlist": "/run/netlist.spice"}
    lines = model.supply_deck_lines(env, deck)
    assert lines[:3] == ["Ring supply pushing", ".include /kit/header.spice",
                         ".include /run/netlist.spice"]
    assert lines[3].startswith("vx a 0 1")


def test_missing_supply_deck_stops_the_bench_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SUPPLY_DECK", tmp_path / "ring_supply.sp")

    def never(*args, **kwargs):
        raise AssertionError("a block run started without the supply deck")

    for name in ("measure_ring", "measure_front", "measure_vote", "run_control"):
        monkeypatch.setattr(model, name, never)
    env = {"vdd": 1.2, "folder": tmp_path / "run", "corner": "tt", "temp": 27.0,
           "header": "header.spice", "netlist": "netlist.spice"}
    with pytest.raises(ModelBenchError, match="ring_supply.sp is missing"):
        model.measure_blocks(env)


def test_supply_deck_runs_in_ngspice_and_its_table_is_read(tmp_path, monkeypatch):
    if subprocess.run(["which", "ngspice"], capture_output=True).returncode != 0:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.2\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    echoes = [f'echo "pushing {mhz:g} {100 - mhz:g}"' for mhz in model.PUSHING_MHZ]
    deck = tmp_path / "ring_supply.sp"
    deck.write_text("Ring supply pushing stand-in\nvx a 0 {vdd}\nrx a 0 1k\n.control\nop\n"
                    + "\n".join(echoes) + '\necho "supply_pushing_pct_per_v = 99.9"\n.endc\n.end\n')
    monkeypatch.setattr(model, "SUPPLY_DECK", deck)
    env = {"folder": folder, "header": tmp_path / "header.spice",
           "netlist": tmp_path / "netlist.spice"}
    print("running the stand-in pushing deck")
    table = model.measure_pushing(env, model.supply_deck_lines(env))
    assert table["pct_per_v"] == pytest.approx([100 - mhz for mhz in model.PUSHING_MHZ])
    assert table["figure"] == pytest.approx(99.9)
    assert (folder / "ring_supply.log").is_file()

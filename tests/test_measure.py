"""Lane measurement tests"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeas import measure, tx  # noqa: E402
from rxmeas.measure import MeasurementError  # noqa: E402
from rxmeas.wrdata import WrdataError, read_wrdata  # noqa: E402

UI = tx.UNIT_INTERVAL


# wrdata reader

def write(folder, text):
    path = folder / "data.txt"
    path.write_text(text)
    return path


def test_wrdata_reads_pairs(tmp_path):
    path = write(tmp_path, " 0.0 1.0 0.0 -1.0\n 1e-9 2.0 1e-9 -2.5\n")
    scale, values = read_wrdata(path, ["a", "b"])
    assert list(scale) == [0.0, 1e-9]
    assert list(values["a"]) == [1.0, 2.0]
    assert list(values["b"]) == [-1.0, -2.5]


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-9 1 1e-9\n",
    "0 1 0 2\n1e-9 one 1e-9 2\n",
    "0 1 0 2\n1e-9 nan 1e-9 2\n",
    "0 1 0 2\n",
    "0 1 0 2\n1e-9 1 2e-9 2\n",
])
def test_wrdata_rejects_bad_files(tmp_path, text):
    with pytest.raises(WrdataError):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_rejects_wrong_signal_count(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(WrdataError):
        read_wrdata(path, ["a", "b", "c"])
    with pytest.raises(WrdataError):
        read_wrdata(path, ["a"])


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


# transmitter

def test_prbs7_period_and_balance():
    bits = tx.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_tx_levels_and_edges():
    bits = [1, 0, 0, 1]
    points = tx.edge_points(bits)
    times, levels = np.array(points).T
    middles = np.interp((np.arange(4) + 0.5) * UI, times, levels)
    assert np.allclose(middles, [0.4, -0.4, -0.4, 0.4])
    assert points[0] == (0.0, 0.0)

    # 20-80% of the 1 to 0 edge
    fine = np.linspace(UI, 2 * UI, 100001)
    wave = np.interp(fine, times, levels)
    t80 = fine[np.argmax(wave < 0.24)]
    t20 = fine[np.argmax(wave < -0.24)]
    assert t20 - t80 == pytest.approx(80e-12, abs=0.1e-12)


def test_tx_one_start_and_subckt():
    assert tx.edge_points([1, 0], start="one")[0] == (0.0, 0.4)
    text = tx.tx_subckt(10)
    assert text.startswith(".subckt tx outp outn")
    assert "100n" not in text and "1e-07" in text and "2e-13" in text
    with pytest.raises(ValueError):
        tx.edge_points([1], start="half")


# PRBS alignment

def test_prbs_alignment_with_errors():
    pattern = tx.prbs7(127)
    received = [pattern[(i + 40) % 127] for i in range(300)]
    for i in (5, 77, 260):
        received[i] ^= 1
    assert measure.prbs_errors(received) == (3, 300, 40)


def test_prbs_inverted_stream_is_no_match():
    received = [1 - bit for bit in tx.prbs7(127)]
    errors, compared, _ = measure.prbs_errors(received)
    assert compared == 127 and errors >= 60


@pytest.mark.parametrize("received,minimum", [([], 1), ([0, 1, 2] * 50, 127), ([1] * 100, 127)])
def test_prbs_rejects_bad_input(received, minimum):
    with pytest.raises(MeasurementError):
        measure.prbs_errors(received, minimum)


# sampling at clock edges

def square(time, period, delay=0.0, edge=50e-12, vdd=1.2):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    assert measure.crossings(time, [0.0, 0.4, 1.2], 0.6)[0] == pytest.approx(1.25e-9)
    assert measure.crossings(time, [1.2, 0.8, 0.0], 0.6, -1)[0] == pytest.approx(1.25e-9)


def test_sample_bits_on_rising_edges():
    time = np.linspace(0, 20e-9, 20001)
    clock = square(time, 5e-9, delay=1e-9)
    # data changes a quarter period after each rising edge; the falling edges see other bits
    bits = [1, 0, 1, 1]
    index = np.clip(np.floor((time - 2.25e-9) / 5e-9).astype(int), 0, 3)
    data = 1.2 * np.array(bits)[index]
    data = np.where(time < 2.25e-9, 0.0, data)
    sampled = measure.sample_bits(time, clock, {"q": data, "qb": 1.2 - data}, 1.2)
    assert sampled["q"] == [0, 1, 0, 1]
    assert sampled["qb"] == [1, 0, 1, 0]


# eye

def ramped_nrz(time, bits, delay, amplitude, ramp):
    """NRZ of +/-amplitude whose edges ramp linearly over ramp from each bit start."""
    levels = amplitude * (2 * np.array(bits, dtype=float) - 1)
    shifted = time - delay
    index = np.clip(np.floor(shifted / UI).astype(int), 0, len(bits) - 1)
    previous = levels[np.clip(index - 1, 0, None)]
    progress = np.clip((shifted - index * UI) / ramp, 0, 1)
    return previous + (levels[index] - previous) * progress


def test_eye_known_opening():
    bits = tx.prbs7(200)
    time = np.arange(0, 200 * UI + 8e-9, 2e-12)
    ramp = UI / 4
    wave = ramped_nrz(time, bits, 3.3e-9, 0.2, ramp)
    result = measure.eye(time, wave, bits, first=20, count=127)
    assert result["height"] == pytest.approx(400, abs=1)
    assert result["width"] == 1.0
    assert result["delay"] == pytest.approx(3.3e-9 + ramp / 2, abs=UI / 16)


def test_eye_with_isi_and_swapped_sign():
    bits = tx.prbs7(200)
    time = np.arange(0, 200 * UI + 8e-9, 2e-12)
    main = ramped_nrz(time, bits, 2e-9, 0.2, UI / 4)
    post = ramped_nrz(time, bits, 2e-9 + UI, 0.05, UI / 4)
    assert measure.eye(time, main + post, bits, 20, 127)["height"] == pytest.approx(300, abs=1)
    assert measure.eye(time, main - post, bits, 20, 127)["height"] == pytest.approx(300, abs=1)
    assert measure.eye(time, -main, bits, 20, 127)["height"] == 0

    # crossings spread over a quarter of the ramp, an eighth of a UI
    main = ramped_nrz(time, bits, 2e-9, 0.2, UI / 2)
    post = ramped_nrz(time, bits, 2e-9 + UI, 0.1, UI / 2)
    result = measure.eye(time, main + post, bits, 20, 127)
    assert result["height"] == pytest.approx(200, abs=1)
    assert result["width"] == pytest.approx(0.875, abs=1.5 / 64)


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("one_drop,zero_rise,height", [(0.05, 0.03, 300), (0.03, 0.05, 300),
                                                       (0.02, 0.0, 360)])
def test_eye_takes_worst_bit_anywhere(where, one_drop, zero_rise, height):
    bits = tx.prbs7(200)
    time = np.arange(0, 200 * UI + 8e-9, 2e-12)
    wave = ramped_nrz(time, bits, 3.3e-9, 0.2, UI / 4)
    ones = [k for k in range(20, 147) if bits[k]]
    low = ones[0] if where == "first" else ones[-1]
    zeros = [k for k in range(20, 147) if not bits[k]]
    high = zeros[-1] if where == "first" else zeros[0]

    # move one 'one' down and one 'zero' up, half a UI past each end
    def inside(k):
        return (time >= (k - 0.5) * UI + 3.3e-9) & (time < (k + 1.5) * UI + 3.3e-9)
    wave = wave - one_drop * inside(low) + zero_rise * inside(high)
    assert measure.eye(time, wave, bits, 20, 127)["height"] == pytest.approx(height, abs=1)


# With a 50 mV offset the zero crossings of rising and falling ramps sit a
# quarter of the ramp apart (0.0625 UI), which narrows the eye by as much.
@pytest.mark.parametrize("offset,height,width", [(0.25, 0, 0), (-0.25, 0, 0),
                                                 (0.05, 300, 0.9375), (-0.05, 300, 0.9375)])
def test_eye_is_taken_about_zero(offset, height, width):
    bits = tx.prbs7(200)
    time = np.arange(0, 200 * UI + 8e-9, 2e-12)
    wave = ramped_nrz(time, bits, 3.3e-9, 0.2, UI / 4) + offset
    result = measure.eye(time, wave, bits, 20, 127)
    print(f"eye offset by {1e3 * offset:+.0f} mV: {result['height']:.1f} mV, "
          f"{result['width']:.3f} UI")
    assert result["height"] == pytest.approx(height, abs=1)
    assert result["width"] == pytest.approx(width, abs=1 / 64)


def test_eye_accepts_given_delay():
    bits = tx.prbs7(200)
    time = np.arange(0, 200 * UI + 8e-9, 2e-12)
    wave = ramped_nrz(time, bits, 3.3e-9, 0.2, UI / 4)
    centred = measure.eye(time, wave, bits, 20, 127, delay=3.3e-9 + UI / 8)
    assert centred["height"] == pytest.approx(400, abs=1)
    assert centred["delay"] == 3.3e-9 + UI / 8

    # the fold spans two UI, so only a delay two UI off loses every bit's own centre
    assert measure.eye(time, wave, bits, 20, 127, delay=3.3e-9 + UI)["height"] == \
        pytest.approx(400, abs=1)
    assert measure.eye(time, wave, bits, 20, 127, delay=3.3e-9 + 2 * UI)["height"] == 0


def test_eye_rejects_short_waveform():
    bits = tx.prbs7(200)
    time = np.arange(0, 100 * UI, 2e-12)
    wave = ramped_nrz(time, bits, 1e-9, 0.2, UI / 4)
    with pytest.raises(MeasurementError):
        measure.eye(time, wave, bits, first=20, count=127)


# supply energy

def test_energy_per_bit_uneven_steps():
    time = np.concatenate([np.linspace(0, 10e-9, 11), np.linspace(10.001e-9, 20e-9, 1000)])
    current = np.where(time <= 10e-9, -4e-3, -6e-3)
    energy = measure.energy_per_bit(time, current, 1.2, 0, 20e-9)
    assert energy == pytest.approx(5e-3 * 1.2 * UI * 1e12, rel=1e-3)
    assert energy == pytest.approx(3.75, rel=1e-3)


def test_energy_rejects_wrong_sign_and_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, np.full(11, 5e-3), 1.2, 0, 10e-9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, np.full(11, -5e-3), 1.2, 0, 12e-9)


# pin balance

@pytest.mark.parametrize("offset", [0.005, -0.015])
def test_mean_differential(offset):
    time = np.linspace(0, 100e-9, 10001)
    swing = 0.2 * np.sin(2 * np.pi * time / 10e-9)
    positive, negative = 0.84 + swing + offset, 0.84 - swing
    assert measure.mean_differential(time, positive, negative, 0, 100e-9) == \
        pytest.approx(1e3 * offset, abs=0.01)
    assert measure.mean_differential(time, negative, positive, 0, 100e-9) == \
        pytest.approx(-1e3 * offset, abs=0.01)
    with pytest.raises(MeasurementError):
        measure.mean_differential(time, positive, negative, 0, 120e-9)


def pin_deck(start, bits):
    """Transmitter, channel and a 100 ohm termination to 0.84 V."""
    return "\n".join([
        f"pin balance, {start} start",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        tx.tx_subckt(bits, start=start),
        "xtx txp txn tx",
        "xchannel txp txn pinp pinn channel",
        "rtermp pinp vcm 50",
        "rtermn pinn vcm 50",
        "vcm vcm 0 0.84",
        ".control",
        f"tran 5p {(bits + 1) * UI:g}",
        "wrdata pins.txt v(pinp) v(pinn)",
        ".endc",
        ".end",
    ]) + "\n"


def run_pins(folder, start):
    bits = 22 + 127
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(pin_deck(start, bits))
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True,
                   capture_output=True, timeout=300)
    time, pins = read_wrdata(folder / "pins.txt", ["pinp", "pinn"])
    return time, pins["pinp"], pins["pinn"], 22 * UI, bits * UI


def test_pin_balance_normal_start_is_small(tmp_path):
    time, positive, negative, start, stop = run_pins(tmp_path / "zero", "zero")
    mean = measure.mean_differential(time, positive, negative, start, stop)
    print(f"zero start: mean differential {mean:.2f} mV")
    assert abs(mean) < 10


def test_pin_balance_one_start_is_large(tmp_path):
    time, positive, negative, start, stop = run_pins(tmp_path / "one", "one")
    mean = measure.mean_differential(time, positive, negative, start, stop)
    print(f"one start: mean differential {mean:.2f} mV")
    assert abs(mean) > 10


# ring frequency

def test_ring_frequency_and_ppm():
    time = np.sort(np.random.default_rng(7).uniform(0, 300e-9, 200000))
    for frequency in (400e6, 400.1e6):
        clock = square(time, 1 / frequency, delay=0.3e-9)
        measured = measure.ring_frequency(time, clock, 1.2, 10e-9, 290e-9)
        assert measure.ppm_error(measured, 400e6) == \
            pytest.approx(measure.ppm_error(frequency, 400e6), abs=20)
    assert measure.ppm_error(400.1e6, 400e6) == pytest.approx(250)
    with pytest.raises(MeasurementError):
        measure.ring_frequency(time, clock, 1.2, 10e-9, 400e-9)
    with pytest.raises(MeasurementError):
        measure.ring_frequency(time, clock, 1.2, 10e-9, 12e-9)


def test_ring_frequency_ignores_duty_cycle():
    time = np.arange(0, 20e-9, 1e-12)
    period = 2.5e-9
    clock = np.where(((time - 0.4e-9) % period) < 0.3 * period, 1.2, 0.0)
    measured = measure.ring_frequency(time, clock, 1.2, 1e-9, 7.2e-9)
    assert measured == pytest.approx(400e6, rel=2e-4)


# vote balance

def votes(time, starts, period):
    return 1.2 * sum(((time >= s) & (time < s + period)).astype(float) for s in starts)


@pytest.mark.parametrize("up_count,down_count", [(6, 2), (2, 6)])
def test_vote_balance(up_count, down_count):
    period = 2.5e-9
    time = np.arange(0, 100e-9, 1e-12)
    up = votes(time, [10e-9 + 5 * k * period for k in range(up_count)], period)
    down = votes(time, [12e-9 + 5 * k * period for k in range(down_count)], period)
    up_votes, down_votes, balance = measure.vote_balance(time, up, down, 1.2, period,
                                                         5e-9, 95e-9)
    assert up_votes == pytest.approx(up_count, abs=0.01)
    assert down_votes == pytest.approx(down_count, abs=0.01)
    assert balance == pytest.approx((up_count - down_count) / (up_count + down_count), abs=0.01)


def test_vote_balance_without_votes():
    time = np.linspace(0, 10e-9, 101)
    zero = np.zeros(101)
    assert measure.vote_balance(time, zero, zero, 1.2, 2.5e-9, 0, 10e-9) == (0, 0, 0.0)


# demux stream against the slicer

def slot_waveform(levels, period=2.5e-9):
    """Staircase of eight slots a period, centred on the phases of a 400 MHz clock."""
    slots = np.asarray(levels, dtype=float).reshape(-1)
    slot = period / 8
    time = np.arange(0, slots.size * slot, slot / 20)
    index = np.minimum(((time + slot / 2) / slot).astype(int), slots.size - 1)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    return time, slots[index], clock


def demux_words(decisions):
    words = []
    for first in range(0, len(decisions) - 1, 2):
        word = {}
        for half, period in ((0, decisions[first]), (4, decisions[first + 1])):
            for k in range(4):
                word[f"dw{half + k}"] = int(period[2 * k])
                word[f"ew{half + k}"] = int(period[2 * k + 1])
        words.append(word)
    return words


def slicer_case():
    """Data at +/-0.3 V; an edge equals its neighbours between equal bits, else lies mid-transition."""
    generator = np.random.default_rng(7)
    data = generator.choice([-0.3, 0.3], size=(16, 4))
    following = np.concatenate([data[:, 1:], np.roll(data[:, :1], -1, axis=0)], axis=1)
    edges = np.where(data == following, data, generator.choice([-0.15, 0.15], size=(16, 4)))
    levels = np.empty((16, 8))
    levels[:, 0::2], levels[:, 1::2] = data, edges
    time, differential, clock = slot_waveform(levels)
    _, values = measure.slicer_periods(time, differential, clock, 1.2)
    return levels, values


def test_slicer_periods_follow_phase_order():
    levels, values = slicer_case()
    # the first rising edge starts the second period
    assert values.shape == (14, 8)
    assert np.allclose(values, levels[1:15])


def test_edge_check_needs_one_period_more():
    levels, values = slicer_case()
    received = measure.demux_periods(demux_words((levels[1:15] > 0).astype(int)))
    with pytest.raises(MeasurementError):
        measure.edge_mismatches(received, values, 0.025)


def test_edge_check_aligns_and_counts():
    levels, values = slicer_case()
    decisions = (levels[4:12] > 0).astype(int)
    received = measure.demux_periods(demux_words(decisions))
    data = levels[4:13, 0::2]
    following = np.concatenate([data[:-1, 1:], data[1:, :1]], axis=1)
    steady = int(np.count_nonzero(data[:-1] == following))
    assert measure.edge_mismatches(received, values, 0.025) == (0, 0, steady, 3)

    # a wrong edge between equal bits is counted, one on a transition is not
    rows, columns = np.nonzero(data[:-1] == following)
    flipped = received.copy()
    flipped[rows[0], 2 * columns[0] + 1] ^= 1
    assert measure.edge_mismatches(flipped, values, 0.025)[:2] == (0, 1)
    rows, columns = np.nonzero(data[:-1] != following)
    transition = received.copy()
    transition[rows[0], 2 * columns[0] + 1] ^= 1
    assert measure.edge_mismatches(transition, values, 0.025)[:2] == (0, 0)

    # a wrong data bit is counted as data
    wrong_data = received.copy()
    wrong_data[5, 4] ^= 1
    assert measure.edge_mismatches(wrong_data, values, 0.025)[0] == 1


def test_edge_check_sees_swapped_data_and_edges():
    levels, values = slicer_case()
    decisions = (levels[4:12] > 0).astype(int)
    swapped = decisions[:, [1, 0, 3, 2, 5, 4, 7, 6]]
    received = measure.demux_periods(demux_words(swapped))
    data, edges, _, _ = measure.edge_mismatches(received, values, 0.025)
    assert data > 0 or edges > 0


def test_edge_check_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.demux_periods([{**{f"dw{k}": 0 for k in range(8)}, **{f"ew{k}": 2 for k in range(8)}}])
    with pytest.raises(MeasurementError):
        measure.demux_periods([])
    with pytest.raises(MeasurementError):
        measure.edge_mismatches(np.zeros((4, 8), dtype=int), np.zeros((3, 8)), 0.025)
    with pytest.raises(MeasurementError):
        measure.edge_mismatches(np.zeros((4, 8), dtype=int), np.zeros((6, 7)), 0.025)
    with pytest.raises(MeasurementError):
        measure.slicer_periods(np.linspace(0, 1e-9, 10), np.zeros(10), np.zeros(10), 1.2)


def test_edge_check_fails_with_no_edge_judged():
    levels, values = slicer_case()
    received = measure.demux_periods(demux_words((levels[4:12] > 0).astype(int)))
    # every edge on a transition: none is judged
    values = values.copy()
    values[:, 0::2] = np.where(np.arange(4) % 2 == 0, 0.3, -0.3)[None, :]
    received[:, 0::2] = (values[3:11, 0::2] > 0).astype(int)
    with pytest.raises(MeasurementError, match="no edge"):
        measure.edge_mismatches(received, values, 0.025)


# margin at the data instants

@pytest.mark.parametrize("values,expected,margin", [
    ([0.3, -0.2, 0.1], [1, 0, 1], 100.0),
    ([0.1, -0.2, 0.3], [1, 0, 1], 100.0),
    ([-0.05, -0.2, 0.3], [0, 0, 1], 50.0),
    ([0.3, -0.2, -0.04], [1, 0, 1], -40.0),
    ([0.3, 0.02, 0.3], [1, 0, 1], -20.0),
])
def test_data_margin(values, expected, margin):
    assert measure.data_margin(values, expected) == pytest.approx(margin)


@pytest.mark.parametrize("values,expected", [
    ([], []), ([0.1, 0.2], [1]), ([0.1, 0.2], [1, 2]), ([0.1, np.nan], [1, 1]),
])
def test_data_margin_rejects_bad_input(values, expected):
    with pytest.raises(MeasurementError):
        measure.data_margin(values, expected)


# recovered phase

def test_phase_instants_in_time_order():
    edges = np.array([0.0, 2.5e-9, 5.1e-9])
    instants = measure.phase_instants(edges)
    assert instants.shape == (2, 8)
    assert instants[0, 2] == pytest.approx(0.625e-9)
    assert instants[1, 4] == pytest.approx(2.5e-9 + 1.3e-9)
    with pytest.raises(MeasurementError):
        measure.phase_instants([1e-9])
    with pytest.raises(MeasurementError):
        measure.phase_instants([2e-9, 1e-9, 3e-9])


def test_sampling_phase_known_answer():
    delay = 3.1e-9
    # centred, a tenth of a UI late, a quarter early
    instants = delay + (np.array([10, 11, 12]) + 0.5 + np.array([0.0, 0.1, -0.25])) * UI
    assert np.allclose(measure.sampling_phase(instants, delay), [0.0, 0.1, -0.25])
    assert measure.sampling_phase(instants[1:2], delay)[0] == pytest.approx(0.1)


def test_sampling_phase_wraps_across_half_ui():
    delay = 2e-9
    # the phase walks from +0.4 UI to +0.6 UI, which a wrapped phase shows as -0.4
    phase = np.linspace(0.4, 0.6, 21)
    instants = delay + (np.arange(21) + 0.5 + phase) * UI
    measured = measure.sampling_phase(instants, delay)
    assert np.allclose(measured, phase)
    assert measure.phase_drift(measured, 5) == pytest.approx(0.16)

    # walking the other way from -0.4 UI
    instants = delay + (np.arange(21) + 0.5 - phase) * UI
    assert measure.phase_drift(measure.sampling_phase(instants, delay), 5) == \
        pytest.approx(-0.16)


@pytest.mark.parametrize("ppm", [3000, -3000])
def test_phase_drift_sign_follows_the_clock(ppm):
    # a sampling clock fast by ppm arrives earlier every bit
    count = 128
    period = UI / (1 + 1e-6 * ppm)
    instants = 1e-9 + 0.5 * UI + np.arange(count) * period
    drift = measure.phase_drift(measure.sampling_phase(instants, 1e-9), 32)
    expected = -1e-6 * ppm * (count - 32)
    assert drift == pytest.approx(expected, rel=0.01)
    print(f"{ppm:+d} ppm over {count} bits: drift {drift:+.4f} UI")


def test_phase_drift_of_wrapped_samples():
    # a constant phase sitting on the wrap point reads no drift
    wrapped = np.where(np.arange(64) % 2 == 0, 0.49, -0.49)
    assert measure.phase_drift(wrapped, 32) == pytest.approx(0.0, abs=0.02)


def test_phase_drift_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.phase_drift(np.zeros(20), 32)
    with pytest.raises(MeasurementError):
        measure.phase_drift(np.array([0.0] * 40 + [np.nan]), 32)
    with pytest.raises(MeasurementError):
        measure.sampling_phase([], 0.0)


def test_bits_to_lock_known_answer():
    # an exponential pull-in from 0.5 UI with a small dither
    count = 300
    phase = 0.5 * np.exp(-np.arange(count) / 20) + 0.03 * (-1) ** np.arange(count)
    locked = measure.bits_to_lock(phase, 32, 0.1)
    # 0.5 exp(-n/20) + 0.03 < 0.1 from n = 39 on, with the final mean near 0
    assert 37 <= locked <= 41
    assert measure.bits_to_lock(-phase, 32, 0.1) == locked
    assert measure.bits_to_lock(np.full(64, 0.2), 32, 0.1) == 0


def test_bits_to_lock_rejects_no_lock():
    # a steady drift never stays within the tolerance
    with pytest.raises(MeasurementError):
        measure.bits_to_lock(0.01 * np.arange(100), 32, 0.1)
    with pytest.raises(MeasurementError):
        measure.bits_to_lock(np.zeros(10), 32, 0.1)


# eye fold inside the counted stretch

def test_fold_start_known_answer():
    delay = 14e-9
    # the stretch opens 0.2 UI into bit 170 at the slicer; bit 171 starts a whole trace
    start = delay + 170.2 * UI
    assert measure.fold_start((start, start + 200 * UI), delay, 127) == 171
    assert measure.fold_start((delay + 169.5 * UI, delay + 300 * UI), delay, 127) == 170
    # the last trace ends 1.5 UI after its bit starts
    assert measure.fold_start((delay + 169.5 * UI, delay + 298.5 * UI), delay, 127) == 170


@pytest.mark.parametrize("stretch", [(20e-9 + 169.5 * UI, 20e-9 + 298.4 * UI),
                                     (100e-9, 100e-9), (100e-9, 90e-9)])
def test_fold_start_rejects_short_stretch(stretch):
    with pytest.raises(MeasurementError):
        measure.fold_start(stretch, 20e-9, 127)

"""Pulse grid and settling tests"""

import copy
import importlib.util
import json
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
from rxmeas import tx  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"model_{name}", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


params = load("params")
simulate = load("simulate")

UI = model.UNIT_INTERVAL
STEP = model.PULSE_STEP
CHANNELS = tuple(model.CHANNELS)
LINE_DELAYS = model.channel_delays((ROOT / "channel" / "channel.spice").read_text())
# the ladder and the front end add about a nanosecond to the lossless line
ARRIVAL = {name: delay + 1e-9 for name, delay in LINE_DELAYS.items()}
SMALL = ROOT / "tests" / "cases" / "model_measurements_small.json"


# single-pole responses with a known answer

def ramp_response(time, tau, edge):
    time = np.maximum(time, 0.0)
    return (time - tau + tau * np.exp(-time / tau)) / edge


def analytic_pulse(time, tau, delay, gain):
    edge = model.EDGE_DURATION
    time = time - delay
    return gain * model.PULSE_EMF * (ramp_response(time, tau, edge)
                                     - ramp_response(time - edge, tau, edge)
                                     - ramp_response(time - UI, tau, edge)
                                     + ramp_response(time - UI - edge, tau, edge))


def analytic_edge(delay, tau):
    """Last time before the analytic pulse's peak at which it lies under 10% of the peak."""
    time = np.arange(model.PULSE_POINTS) * STEP
    expected = analytic_pulse(time, tau, delay, 1.0)
    return time[(time < time[np.argmax(expected)]) & (expected < 0.1 * expected.max())][-1]


def response(frequency, delay, tau, gain):
    return gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)


def grid_pulse(delay, tau, gain=0.5, points=model.PULSE_POINTS):
    """Pulse of a single-pole response on a grid of the given length at the bench's step."""
    spacing, count = model.frequency_grid(points=points)
    frequency = spacing * np.arange(count + 1)
    return model.pulse_from_response(response(frequency, delay, tau, gain), spacing, points)


def pulse_set(tau=0.3e-9, arrival=ARRIVAL, change=None):
    """Eight codes of every channel, code k at gain 0.3 + 0.05 k; change(name, code, pulse)
    may return a damaged pulse."""
    pulses = {}
    for name in CHANNELS:
        codes = []
        for code in range(8):
            pulse = grid_pulse(arrival[name], tau, 0.3 + 0.05 * code)
            if change is not None:
                pulse = change(name, code, pulse)
            codes.append(list(pulse))
        pulses[name] = {"step_s": STEP, "codes": codes}
    return pulses


def test_grid_holds_the_longest_channel():
    window = model.PULSE_POINTS * STEP
    spacing, count = model.frequency_grid()
    print(f"window {window * 1e9:.1f} ns, {count} bins of {spacing / 1e6:.3f} MHz, "
          f"longest line delay {max(LINE_DELAYS.values()) * 1e9:.2f} ns")
    assert window == pytest.approx(160e-9)
    assert spacing == pytest.approx(6.25e6)
    assert count * spacing == pytest.approx(model.PULSE_TOP)
    assert window > 5 * LINE_DELAYS["channel_28db"]


def test_grid_holds_the_channel_beyond_reach():
    # The 42 dB tail outlasts the window and wraps as a flat level, which the
    # settling check judges a sample at a time.
    window = model.PULSE_POINTS * STEP
    quiet = window - model.PULSE_TAIL_SPAN
    print(f"42 dB line delay {LINE_DELAYS['channel_42db'] * 1e9:.2f} ns, quiet end from "
          f"{quiet * 1e9:.1f} ns")
    assert window > 4 * LINE_DELAYS["channel_42db"]
    assert quiet - LINE_DELAYS["channel_42db"] > 100e-9


@pytest.mark.parametrize("tau", [0.3e-9, 10e-9])
def test_delayed_pulse_lands_at_its_delay_and_passes(tau):
    delay = ARRIVAL["channel_28db"]
    pulse = grid_pulse(delay, tau)
    time = np.arange(model.PULSE_POINTS) * STEP
    expected = analytic_pulse(time, tau, delay, 0.5)
    settling = model.pulse_settling(pulse, LINE_DELAYS["channel_28db"])
    print(f"tau {tau * 1e9:g} ns: peak {pulse.max() * 1e3:.2f} mV at "
          f"{time[np.argmax(pulse)] * 1e9:.3f} ns, edge {settling['edge_s'] * 1e9:.3f} ns, "
          f"tail {settling['tail']:.2e}, lead {settling['lead']:.2e}")
    assert np.max(np.abs(pulse - expected)) < 0.01 * expected.max()
    assert abs(time[np.argmax(pulse)] - time[np.argmax(expected)]) <= STEP
    assert abs(settling["edge_s"] - analytic_edge(delay, tau)) <= STEP
    assert settling["tail"] < model.PULSE_TAIL_LIMIT / 10
    assert settling["lead"] < model.PULSE_LEAD_LIMIT / 10
    result = model.check_settling(pulse_set(tau), LINE_DELAYS)
    assert sorted(result["edges"]) == sorted(CHANNELS)
    for name in CHANNELS:
        assert len(result["edges"][name]) == 8
        assert min(result["edges"][name]) == pytest.approx(analytic_edge(ARRIVAL[name], tau),
                                                           abs=STEP)


def test_same_response_fails_on_the_short_grid_and_passes_on_the_long_one():
    delay, tau = ARRIVAL["channel_28db"], 8e-9
    short = grid_pulse(delay, tau, points=4096)
    settling = model.pulse_settling(short, LINE_DELAYS["channel_28db"])
    print(f"80 ns window: tail {settling['tail']:.2e}, lead {settling['lead']:.2e}")
    assert settling["tail"] > 10 * model.PULSE_TAIL_LIMIT
    assert settling["lead"] > model.PULSE_LEAD_LIMIT
    settling = model.pulse_settling(grid_pulse(delay, tau), LINE_DELAYS["channel_28db"])
    print(f"160 ns window: tail {settling['tail']:.2e}, lead {settling['lead']:.2e}")
    assert settling["tail"] < model.PULSE_TAIL_LIMIT / 10
    assert settling["lead"] < model.PULSE_LEAD_LIMIT / 10


@pytest.mark.parametrize("tau, arrival, message", [
    (25e-9, ARRIVAL["channel_28db"], "has not died out"),
    (2e-9, 140e-9, "has not died out"),
    (0.3e-9, 158e-9, "has not died out"),
])
def test_tail_past_the_window_fails(tau, arrival, message):
    pulses = pulse_set(tau, dict(ARRIVAL, channel_28db=arrival))
    with pytest.raises(ModelBenchError, match=message):
        model.check_settling(pulses, LINE_DELAYS)


def test_line_delay_past_the_window_fails():
    pulses = pulse_set(0.3e-9, dict(ARRIVAL, channel_28db=166e-9))
    with pytest.raises(ModelBenchError, match="nothing to judge"):
        model.check_settling(pulses, dict(LINE_DELAYS, channel_28db=165e-9))


def bump(at, size):
    def change(name, code, pulse):
        pulse = pulse.copy()
        pulse[int(round(at / STEP))] += size * pulse.max()
        return pulse
    return change


@pytest.mark.parametrize("change, message", [
    (bump(5e-9, 0.01), "steps by"),
    (lambda name, code, pulse: pulse + 5e-4 * pulse.max(), "steps by"),
])
def test_response_before_the_delay_fails(change, message):
    with pytest.raises(ModelBenchError, match=message):
        model.check_settling(pulse_set(change=change), LINE_DELAYS)


def test_pulse_ahead_of_the_line_delay_fails():
    early = dict(ARRIVAL, channel_18db=LINE_DELAYS["channel_18db"] - 2e-9)
    with pytest.raises(ModelBenchError, match="channel_18db code 0 rises at .* ahead of"):
        model.check_settling(pulse_set(arrival=early), LINE_DELAYS)


def damaged(bad_name, bad_code):
    def change(name, code, pulse):
        if (name, code) != (bad_name, bad_code):
            return pulse
        return bump(8e-9, 0.02)(name, code, bump(155e-9, 0.01)(name, code, pulse))
    return change


@pytest.mark.parametrize("bad_name", CHANNELS)
@pytest.mark.parametrize("bad_code", [0, 3, 7])
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_every_channel_and_code_is_judged(bad_name, bad_code, order):
    pulses = pulse_set(change=damaged(bad_name, bad_code))
    delays = dict(LINE_DELAYS) if order == "listed" else dict(reversed(LINE_DELAYS.items()))
    with pytest.raises(ModelBenchError) as caught:
        model.check_settling(pulses, delays)
    text = str(caught.value)
    print(text)
    assert f"{bad_name} code {bad_code} has not died out" in text
    assert f"{bad_name} code {bad_code} steps by" in text
    assert text.count(" code ") == 2


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_worst_tail_and_lead_over_unequal_channels(order):
    sizes = {"channel_14db": (2e-5, 1e-3), "channel_18db": (6e-5, 3e-3),
             "channel_28db": (4e-5, 2e-3), "channel_42db": (3e-5, 1.5e-3)}

    def change(name, code, pulse):
        tail, lead = sizes[name]
        pulse = pulse.copy()
        pulse[-1] = tail * pulse.max()
        pulse[int(round(5e-9 / STEP))] = lead * pulse.max()
        return pulse

    pulses = pulse_set(change=change)
    delays = dict(LINE_DELAYS) if order == "listed" else dict(reversed(LINE_DELAYS.items()))
    result = model.check_settling(pulses, delays)
    print(f"worst tail {result['tail']:.3e}, worst lead {result['lead']:.3e}")
    assert result["tail"] == pytest.approx(6e-5, rel=0.01)
    assert result["lead"] == pytest.approx(3e-3, rel=0.01)


# flat level ahead of the arrival

FAR = "channel_42db"
FAR_DELAY = LINE_DELAYS[FAR]
AHEAD = int(np.ceil(FAR_DELAY / STEP - 1e-9))
PER_UI = round(UI / STEP)


def far_pulse():
    return grid_pulse(ARRIVAL[FAR], 0.3e-9, 0.3)


def with_level(pulse, level):
    """The pulse with a flat level, in units of its peak, on every sample ahead of the delay."""
    pulse = pulse.copy()
    pulse[:AHEAD] += level * pulse.max()
    return pulse


def raw_lead(pulse):
    """Step ahead of the delay with no level taken out, as the check read it before."""
    return np.max(np.abs(model.step_of(pulse[:AHEAD], PER_UI))) / pulse.max()


def wrapped_tail(level, time_constant=300e-9):
    """A slow tail from the arrival on, folded back into the window as the inverse FFT does.

    It reads about level (of the peak) at the window's ends.
    """
    pulse = far_pulse()
    points = pulse.size
    time = np.arange(4 * points) * STEP - ARRIVAL[FAR]
    tail = np.where(time > 0, np.exp(-np.maximum(time, 0) / time_constant), 0.0)
    folded = tail.reshape(4, points).sum(axis=0)
    return pulse + level * pulse.max() * folded / folded[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_flat_level_under_the_tail_limit_passes(sign):
    pulse = with_level(far_pulse(), sign * 8.4e-5)
    settling = model.pulse_settling(pulse, FAR_DELAY)
    print(f"level {settling['level']:+.2e}, lead {settling['lead']:.2e}, "
          f"summed as before {raw_lead(pulse):.2e}")
    assert settling["level"] == pytest.approx(sign * 8.4e-5, rel=0.02)
    assert settling["lead"] < model.PULSE_LEAD_LIMIT / 10
    assert raw_lead(pulse) > model.PULSE_LEAD_LIMIT
    model.check_settling(pulse_set(change=lambda name, code, p: with_level(p, sign * 8.4e-5)
                                   if name == FAR else p), LINE_DELAYS)


@pytest.mark.parametrize("sign", [1, -1])
def test_flat_level_over_the_tail_limit_fails(sign):
    change = lambda name, code, p: with_level(p, sign * 3e-4) if name == FAR else p  # noqa: E731
    with pytest.raises(ModelBenchError) as caught:
        model.check_settling(pulse_set(change=change), LINE_DELAYS)
    text = str(caught.value)
    print(text[:300])
    assert f"{FAR} code 0 steps by a flat {'+' if sign > 0 else '-'}0.0300%" in text
    assert text.count("steps by a flat") == 8
    assert "has not died out" not in text


def ramp(level, start_ui):
    """Precursor that rises linearly from zero start_ui before the delay to level at it."""
    def change(name, code, pulse):
        if name != FAR:
            return pulse
        pulse = pulse.copy()
        first = AHEAD - start_ui * PER_UI
        pulse[first:AHEAD] += level * pulse.max() * np.linspace(0, 1, AHEAD - first)
        return pulse
    return change


def hump(level, before_ui, width_ui=1.0):
    """Gaussian precursor of the given height centred before_ui ahead of the delay."""
    def change(name, code, pulse):
        if name != FAR:
            return pulse
        index = np.arange(pulse.size)
        centre = AHEAD - before_ui * PER_UI
        return pulse + level * pulse.max() * np.exp(-0.5 * ((index - centre) /
                                                            (width_ui * PER_UI)) ** 2)
    return change


@pytest.mark.parametrize("precursor", [ramp(1e-3, 20), ramp(-1e-3, 20), hump(4e-3, 10),
                                       hump(-4e-3, 10)])
@pytest.mark.parametrize("level", [0.0, 8.4e-5, -8.4e-5])
def test_real_precursor_still_fails(precursor, level):
    def change(name, code, pulse):
        pulse = precursor(name, code, pulse)
        return with_level(pulse, level) if name == FAR else pulse
    with pytest.raises(ModelBenchError) as caught:
        model.check_settling(pulse_set(change=change), LINE_DELAYS)
    text = str(caught.value)
    print(text[:300])
    assert f"{FAR} code 0 steps by " in text
    assert "steps by a flat" not in text


@pytest.mark.parametrize("sign", [1, -1])
def test_wrapped_tail_passes(sign):
    pulse = wrapped_tail(sign * 1.2e-4)
    settling = model.pulse_settling(pulse, FAR_DELAY)
    print(f"wrapped tail: level {settling['level']:+.2e}, tail {settling['tail']:.2e}, "
          f"lead {settling['lead']:.2e}, summed as before {raw_lead(pulse):.2e}")
    assert np.sign(settling["level"]) == sign
    assert 0.8e-4 < abs(settling["level"]) < 1.3e-4
    assert settling["tail"] < model.PULSE_TAIL_LIMIT
    assert settling["lead"] < model.PULSE_LEAD_LIMIT / 10
    assert raw_lead(pulse) > model.PULSE_LEAD_LIMIT
    result = model.check_settling(pulse_set(change=lambda name, code, p: wrapped_tail(
        sign * 1.2e-4) * p.max() / far_pulse().max() if name == FAR else p), LINE_DELAYS)
    assert result["level"] == pytest.approx(abs(settling["level"]), rel=0.05)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_worst_level_over_unequal_channels(order):
    levels = {"channel_14db": 2e-5, "channel_18db": -9e-5, "channel_28db": 6e-5,
              "channel_42db": -4e-5}

    def change(name, code, pulse):
        pulse = pulse.copy()
        ahead = int(np.ceil(LINE_DELAYS[name] / STEP - 1e-9))
        pulse[:ahead] += levels[name] * pulse.max()
        return pulse

    delays = dict(LINE_DELAYS) if order == "listed" else dict(reversed(LINE_DELAYS.items()))
    result = model.check_settling(pulse_set(change=change), delays)
    print(f"worst level {result['level']:.3e}")
    assert result["level"] == pytest.approx(9e-5, rel=0.01)


def test_missing_channel_or_code_fails():
    pulses = pulse_set()
    del pulses["channel_18db"]
    with pytest.raises(ModelBenchError, match="no pulses of channel_18db"):
        model.check_settling(pulses, LINE_DELAYS)
    pulses = pulse_set()
    pulses["channel_28db"]["codes"].pop()
    with pytest.raises(ModelBenchError, match="7 codes"):
        model.check_settling(pulses, LINE_DELAYS)


@pytest.mark.parametrize("pulse", [np.full(100, 0.1), np.full(8192, np.nan),
                                   -grid_pulse(26e-9, 1e-9)])
def test_unjudgeable_pulse_fails(pulse):
    with pytest.raises(ModelBenchError):
        model.pulse_settling(pulse, 25e-9)


# channel delays from the netlist

def test_channel_delays_of_the_netlist():
    print({name: f"{delay * 1e9:.3f} ns" for name, delay in LINE_DELAYS.items()})
    assert LINE_DELAYS["channel_14db"] == pytest.approx(12.6797e-9)
    assert LINE_DELAYS["channel_28db"] == pytest.approx(2 * LINE_DELAYS["channel_14db"], rel=1e-4)
    assert LINE_DELAYS["channel_14db"] < LINE_DELAYS["channel_18db"] < LINE_DELAYS["channel_28db"]


LINES = """* two lines
.subckt short a b
r1 a m 1
tdelay m 0 b 0 z0=50 td=1.5e-08 rel=10
.ends short
.subckt long a b
tdelay a 0 b 0 z0=50 td=3e-08
.ends long
.subckt pair inp inn outp outn
xp inp outp short
xn inn outn short
.ends pair
.subckt far inp inn outp outn
xp inp outp long
xn inn outn long
.ends far
"""


def test_channel_delays_known_answer():
    delays = model.channel_delays(LINES, {"near": "pair", "distant": "far"})
    assert delays == {"near": 1.5e-08, "distant": 3e-08}


@pytest.mark.parametrize("text", [
    LINES.replace("td=1.5e-08 ", ""),
    LINES.replace("td=1.5e-08", "td=15n"),
    LINES.replace("xn inn outn short", "xn inn outn long"),
    LINES.replace(".subckt pair", ".subckt pear"),
])
def test_channel_delays_refuse_a_damaged_netlist(text):
    with pytest.raises(ModelBenchError):
        model.channel_delays(text, {"near": "pair", "distant": "far"})


# .ac data files

def write_ac_files(folder, tau=0.3e-9, arrival=ARRIVAL, spacing=None, count=None):
    """Data files as the pulse deck's wrdata writes them, for single-pole responses."""
    grid_spacing, grid_count = model.frequency_grid()
    spacing = spacing or grid_spacing
    count = count or grid_count
    for code in model.BOOST_CODES:
        for data, frequency in ((model.PULSE_DATA, spacing * np.arange(1, count + 1)),
                                (model.PULSE_LOW_DATA, np.array([model.LOW_FREQUENCY]))):
            columns = []
            for name in CHANNELS:
                value = response(frequency, arrival[name], tau, 0.3 + 0.05 * code)
                columns += [frequency, value.real, frequency, value.imag]
            np.savetxt(folder / data.format(code=code), np.column_stack(columns), fmt="%.12e")


def test_files_give_the_pulse_at_its_delay(tmp_path):
    write_ac_files(tmp_path)
    pulses, gains = model.read_pulses(tmp_path)
    for name in CHANNELS:
        assert len(pulses[name]["codes"]) == 8 and len(gains[name]) == 8
        pulse = np.asarray(pulses[name]["codes"][3])
        expected = grid_pulse(ARRIVAL[name], 0.3e-9, 0.45)
        print(f"{name}: peak {pulse.max() * 1e3:.2f} mV at {np.argmax(pulse) * STEP * 1e9:.3f} ns")
        assert np.max(np.abs(pulse - expected)) < 1e-3 * expected.max()
    model.check_settling(pulses, LINE_DELAYS)


def test_missing_file_fails(tmp_path):
    write_ac_files(tmp_path)
    (tmp_path / model.PULSE_DATA.format(code=5)).unlink()
    with pytest.raises(ModelBenchError, match="pulse code 5"):
        model.read_pulses(tmp_path)


def test_missing_low_frequency_file_fails(tmp_path):
    write_ac_files(tmp_path)
    (tmp_path / model.PULSE_LOW_DATA.format(code=0)).unlink()
    with pytest.raises(ModelBenchError, match="pulse code 0"):
        model.read_pulses(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("e", "x", 1),
    lambda text: "\n".join(text.splitlines()[:-1] + [" ".join(text.splitlines()[-1].split()[:-1])]),
    lambda text: "\n".join(text.splitlines()[:1000]),
    lambda text: text.replace("6.250000000000e+06", "6.350000000000e+06", 1),
])
def test_garbled_file_fails(tmp_path, damage):
    write_ac_files(tmp_path)
    path = tmp_path / model.PULSE_DATA.format(code=2)
    path.write_text(damage(path.read_text()))
    with pytest.raises(ModelBenchError, match="pulse code 2"):
        model.read_pulses(tmp_path)


def test_file_on_the_old_grid_fails(tmp_path):
    write_ac_files(tmp_path, spacing=12.5e6, count=2048)
    with pytest.raises(ModelBenchError, match="frequency grid"):
        model.read_pulses(tmp_path)


def test_low_frequency_file_with_two_points_fails(tmp_path):
    write_ac_files(tmp_path)
    path = tmp_path / model.PULSE_LOW_DATA.format(code=4)
    path.write_text(path.read_text() * 2)
    with pytest.raises(ModelBenchError, match="low-frequency point"):
        model.read_pulses(tmp_path)


# the bench's pulse part with the deck's data written in place of ngspice

@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    def run(tau, arrival):
        def fake_run(env, name, lines):
            assert name == "pulse"
            deck = "\n".join(lines)
            spacing, count = model.frequency_grid()
            assert f"ac lin {count} {spacing:g} {count * spacing:g}" in deck
            write_ac_files(env["folder"], tau, arrival)
            return ""
        monkeypatch.setattr(model, "run_control", fake_run)
        env = {"header": "header.spice", "netlist": "netlist.spice", "folder": tmp_path,
               "vdd": 1.2, "corner": "tt", "temp": 27.0}
        return model.measure_pulses(env)
    return run


def test_bench_pulse_part_passes_a_settled_window(bench_env, capsys):
    pulses, _ = bench_env(0.3e-9, ARRIVAL)
    printed = capsys.readouterr().out
    print(printed)
    assert "pulse_tail_max_pct = " in printed and "pulse_lead_max_pct = " in printed
    edge = float(printed.split("pulse_edge_ns_28db = ")[1].split()[0])
    assert edge == pytest.approx(analytic_edge(ARRIVAL["channel_28db"], 0.3e-9) * 1e9,
                                 abs=STEP * 1e9)
    assert len(pulses["channel_28db"]["codes"][0]) == model.PULSE_POINTS


@pytest.mark.parametrize("bad", CHANNELS)
def test_bench_pulse_part_fails_an_aliased_channel(bench_env, capsys, bad):
    arrival = dict(ARRIVAL)
    arrival[bad] = 150e-9
    with pytest.raises(ModelBenchError, match=f"{bad} code 0 has not died out"):
        bench_env(0.3e-9, arrival)
    assert "pulse_tail_max_pct" not in capsys.readouterr().out


# parameter file and model on the long grid

def long_measurements(arrival=ARRIVAL, points=model.PULSE_POINTS):
    data = copy.deepcopy(json.loads(SMALL.read_text()))
    for name in CHANNELS:
        data["pulse"][name] = {"step_s": STEP, "codes": [
            [float(v) for v in grid_pulse(arrival[name], 0.3e-9, 0.3 + 0.05 * code, points)]
            for code in range(8)]}
    # no CTLE offset, so the slicer input rests at 0 V before the arrival
    data["ctle"]["offset_v"] = [0.0] * 8
    return data


def generate(tmp_path, data):
    source = tmp_path / "measurements.json"
    source.write_text(json.dumps(data))
    target = tmp_path / "params.txt"
    params.generate(source, target)
    return target


def named(path, name):
    found = [line.split("#")[0].split() for line in path.read_text().splitlines()
             if line.split()[0] == name]
    assert len(found) == 1
    return [float(v) for v in found[0][2:]]


def test_parameter_file_puts_the_28db_step_at_its_delay(tmp_path):
    target = generate(tmp_path, long_measurements())
    for channel in ("14db", "18db", "28db"):
        start = named(target, f"step_start_s_{channel}")[0]
        near_bits = int(named(target, f"near_bits_{channel}")[0])
        near = named(target, f"step_near_{channel}_c0")
        far = named(target, f"step_far_{channel}_c0")
        print(f"{channel}: start {start * 1e9:.3f} ns, near_bits {near_bits}, "
              f"near {len(near)}, far {len(far)}")
        arrival = ARRIVAL[f"channel_{channel}"]
        assert arrival - 2 * UI < start < arrival
        assert len(near) <= params.NEAR_MAX and len(far) <= params.FAR_MAX
        assert near_bits + len(far) + 2 <= params.HISTORY
        assert (near_bits + len(far) - 1) * UI == pytest.approx(model.PULSE_POINTS * STEP,
                                                                abs=2 * UI)
        assert far[-1] == pytest.approx(0.3 * model.PULSE_EMF, rel=1e-3)


def test_parameter_file_refuses_a_window_past_the_model_history(tmp_path):
    with pytest.raises(params.ParameterError, match="bits of history"):
        generate(tmp_path, long_measurements(points=2 * model.PULSE_POINTS))


READER_TOP = """`timescale 1ps/1fs
module reader_top;
  slice_params params();
  string path;
  initial begin
    void'($value$plusargs("params=%s", path));
    params.load(path);
    $display("errors = %0d", params.errors);
    $display("start_28db = %.6e", params.step_start_s[2]);
    $display("near_count_28db = %0d", params.near_count[2]);
    $display("far_count_28db = %0d", params.far_count[2]);
    $display("far_last_28db_c7 = %.6f", params.step_far[2][7][params.far_count[2] - 1]);
  end
endmodule
"""


def test_model_reads_the_long_tables(tmp_path):
    target = generate(tmp_path, long_measurements())
    (tmp_path / "reader_top.sv").write_text(READER_TOP)
    print("compiling the parameter reader")
    subprocess.run(["iverilog", "-g2012", "-s", "reader_top", "-o", str(tmp_path / "reader.vvp"),
                    str(tmp_path / "reader_top.sv"), str(ROOT / "model" / "slice_params.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "reader.vvp"), f"+params={target}"],
                            capture_output=True, text=True, check=True).stdout
    print(output)
    assert "ASSERTION" not in output and "errors = 0" in output
    start = float(output.split("start_28db = ")[1].split()[0])
    assert start == pytest.approx(named(target, "step_start_s_28db")[0], rel=1e-6)
    assert int(output.split("near_count_28db = ")[1].split()[0]) == \
        len(named(target, "step_near_28db_c0"))
    assert int(output.split("far_count_28db = ")[1].split()[0]) == \
        len(named(target, "step_far_28db_c0"))
    assert float(output.split("far_last_28db_c7 = ")[1].split()[0]) == \
        pytest.approx(0.65 * model.PULSE_EMF, rel=1e-3)


def test_model_waveform_waits_for_the_28db_delay(tmp_path):
    target = generate(tmp_path, long_measurements())
    print("compiling the model with the logic")
    binary = simulate.compile()
    bits = tx.prbs7(200)
    (tmp_path / "bits.txt").write_text("".join(f"{b}\n" for b in bits))
    results = simulate.run(binary, target, {"mode": "wave", "bits": tmp_path / "bits.txt",
                                            "wave": tmp_path / "wave.txt", "code": 3,
                                            "channel": "28db"})
    assert results["points"] == 32 * 200
    wave = np.loadtxt(tmp_path / "wave.txt")
    arrival = ARRIVAL["channel_28db"]
    before = wave[wave[:, 0] < arrival - UI, 1]
    after = wave[(wave[:, 0] > arrival + 2 * UI) & (wave[:, 0] < arrival + 20 * UI), 1]
    print(f"{before.size} points before the arrival, largest "
          f"{np.max(np.abs(before)) * 1e3:.4f} mV; "
          f"after it, largest {np.max(np.abs(after)) * 1e3:.1f} mV")
    assert before.size > 1000
    assert np.max(np.abs(before)) < 1e-6
    assert np.max(np.abs(after)) > 0.1

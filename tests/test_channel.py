"""Board channel tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import fit  # noqa: E402
import simulate  # noqa: E402


def loss_at(freq, response, frequency):
    index = int(np.argmin(np.abs(freq - frequency)))
    assert freq[index] == pytest.approx(frequency)
    return -20 * np.log10(np.abs(response[index]))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    print("running .ac and pulse transient on channel")
    freq, response = simulate.channel_ac("channel", folder / "ac")
    time, pulse = simulate.channel_pulse("channel", folder / "pulse")
    return freq, response, time, pulse


def stale_lines(path, text):
    """Lines of a netlist file that differ from the generator's text."""
    committed = pathlib.Path(path).read_text().splitlines()
    generated = text.splitlines()
    if len(committed) != len(generated):
        return [f"{len(committed)} lines against {len(generated)} generated"]
    return [f"{number}: {old!r} against {new!r}"
            for number, (old, new) in enumerate(zip(committed, generated), start=1)
            if old != new]


@pytest.fixture(scope="module")
def generated():
    return fit.channel_text()[0]


def test_netlist_matches_generator(generated):
    print(f"comparing {fit.OUTPUT} with channel/fit.py")
    assert stale_lines(fit.OUTPUT, generated) == []


@pytest.mark.parametrize("change", ["value", "line", "missing"])
def test_changed_netlist_is_stale(tmp_path, generated, change):
    lines = fit.OUTPUT.read_text().splitlines()
    element = next(k for k, line in enumerate(lines) if line.startswith("r1 "))
    if change == "value":
        fields = lines[element].split()
        fields[-1] = f"{1.01 * float(fields[-1]):.6g}"
        lines[element] = " ".join(fields)
    elif change == "line":
        lines.insert(element, "rextra n0 0 1meg")
    else:
        del lines[element]
    copy = tmp_path / "channel.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert stale_lines(copy, generated)


def test_sdd21_at_800_mhz(nominal):
    freq, response, _, _ = nominal
    loss = loss_at(freq, response, 800e6)
    print(f"channel SDD21 at 800 MHz: -{loss:.3f} dB")
    assert loss == pytest.approx(14.0, abs=0.2)


@pytest.mark.parametrize("subckt,target,tolerance", [("channel_18db", 18.0, 0.2),
                                                     ("channel_28db", 28.0, 0.5),
                                                     ("channel_42db", 42.0, 0.5)])
def test_long_channels(tmp_path, subckt, target, tolerance):
    freq, response = simulate.channel_ac(subckt, tmp_path)
    loss = loss_at(freq, response, 800e6)
    print(f"{subckt} SDD21 at 800 MHz: -{loss:.3f} dB")
    assert loss == pytest.approx(target, abs=tolerance)


def test_pulse_matches_own_s21(nominal):
    freq, response, time, pulse = nominal
    predicted = simulate.pulse_from_s21(freq, response, time)
    peak, when, post = simulate.cursors(time, pulse)
    print(f"pulse peak {peak * 1e3:.1f} mV at {when * 1e9:.3f} ns, "
          f"post-cursors {np.round(post * 1e3, 1)} mV")
    difference = simulate.pulse_difference(time, pulse, predicted)
    print(f"largest difference over 0 to 60 ns: {100 * difference:.2f}% of the peak")
    assert simulate.compare_pulses(time, pulse, predicted)
    assert 13.7e-9 < when - simulate.PULSE_START < 14.7e-9


def tail_error(freq, response, time):
    """Pulse with a 3% reflection of its own peak added 20 ns after the main pulse."""
    predicted = simulate.pulse_from_s21(freq, response, time)
    return predicted + 0.03 * predicted.max() * np.exp(-((time - 45e-9) / 0.3e-9) ** 2)


@pytest.mark.parametrize("wrong", [lambda h: 2 * h, np.conj, lambda h: h * np.exp(
    -2j * np.pi * np.arange(len(h)) * simulate.FREQUENCY_STEP * simulate.UNIT_INTERVAL),
    lambda h: 0.97 * h])
def test_wrong_s21_fails_comparison(nominal, wrong):
    freq, response, time, pulse = nominal
    predicted = simulate.pulse_from_s21(freq, wrong(response), time)
    assert not simulate.compare_pulses(time, pulse, predicted)


def test_late_reflection_fails_comparison(nominal):
    freq, response, time, pulse = nominal
    assert not simulate.compare_pulses(time, pulse, tail_error(freq, response, time))


def test_pulse_comparison_rejects_short_window(nominal):
    freq, response, time, pulse = nominal
    predicted = simulate.pulse_from_s21(freq, response, time)
    short = time < 50e-9
    with pytest.raises(ValueError):
        simulate.compare_pulses(time[short], pulse[short], predicted[short])
    with pytest.raises(ValueError):
        simulate.compare_pulses(time, pulse, predicted[:-1])

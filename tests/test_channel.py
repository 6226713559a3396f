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


def test_netlist_matches_generator():
    text = fit.channel_text()[0]
    assert fit.OUTPUT.read_text() == text


def test_sdd21_at_800_mhz(nominal):
    freq, response, _, _ = nominal
    loss = loss_at(freq, response, 800e6)
    print(f"channel SDD21 at 800 MHz: -{loss:.3f} dB")
    assert loss == pytest.approx(14.0, abs=0.2)


@pytest.mark.parametrize("subckt,target,tolerance", [("channel_18db", 18.0, 0.2),
                                                     ("channel_28db", 28.0, 0.5)])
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
    assert simulate.compare_pulses(time, pulse, predicted)
    assert 13.7e-9 < when - simulate.PULSE_START < 14.7e-9


@pytest.mark.parametrize("wrong", [lambda h: 2 * h, np.conj, lambda h: h * np.exp(
    -2j * np.pi * np.arange(len(h)) * simulate.FREQUENCY_STEP * simulate.UNIT_INTERVAL)])
def test_wrong_s21_fails_comparison(nominal, wrong):
    freq, response, time, pulse = nominal
    predicted = simulate.pulse_from_s21(freq, wrong(response), time)
    assert not simulate.compare_pulses(time, pulse, predicted)

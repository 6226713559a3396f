"""Channel runs in ngspice and the pulse check against S21."""

import pathlib
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from rxmeas.wrdata import read_wrdata  # noqa: E402

NETLIST = pathlib.Path(__file__).resolve().with_name("channel.spice")
PORT_RESISTANCE = 50.0
FREQUENCY_STEP = 10e6
FREQUENCY_POINTS = 2000
TIME_STEP = 5e-12
UNIT_INTERVAL = 625e-12
EDGE_20_80 = 80e-12
PULSE_START = 1e-9
PULSE_STOP = 60e-9


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, folder):
    """Run one batch deck in its own folder with a single thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise SimulationError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def port_lines(subckt):
    return [
        f".include {NETLIST}",
        f"rsp sp ip {PORT_RESISTANCE:g}",
        f"rsn sn in {PORT_RESISTANCE:g}",
        f"xchannel ip in op on {subckt}",
        f"rlp op 0 {PORT_RESISTANCE:g}",
        f"rln on 0 {PORT_RESISTANCE:g}",
    ]


def ac_deck(subckt):
    stop = FREQUENCY_STEP * FREQUENCY_POINTS
    return "\n".join([
        f"{subckt} differential insertion loss",
        *port_lines(subckt),
        "vp sp 0 dc 0.5 ac 0.5",
        "vn sn 0 dc -0.5 ac -0.5",
        ".control",
        "op",
        "let sdd = 2*(v(op)-v(on))",
        "wrdata dc.txt sdd",
        f"ac lin {FREQUENCY_POINTS} {FREQUENCY_STEP:g} {stop:g}",
        "let sdd = 2*(v(op)-v(on))",
        "wrdata ac.txt real(sdd) imag(sdd)",
        ".endc",
        ".end",
    ]) + "\n"


def pulse_source(time):
    """Unit differential EMF pulse of one UI with linear edges, 80 ps at 20-80%."""
    ramp = EDGE_20_80 / 0.6
    start = time - PULSE_START
    return np.clip(start / ramp, 0, 1) - np.clip((start - UNIT_INTERVAL) / ramp, 0, 1)


def pulse_deck(subckt):
    ramp = EDGE_20_80 / 0.6
    corners = [0, PULSE_START, PULSE_START + ramp, PULSE_START + UNIT_INTERVAL,
               PULSE_START + UNIT_INTERVAL + ramp]
    levels = [0, 0, 1, 1, 0]
    pairs_p = " ".join(f"{t:.6g} {0.5 * v:g}" for t, v in zip(corners, levels))
    pairs_n = " ".join(f"{t:.6g} {-0.5 * v:g}" for t, v in zip(corners, levels))
    return "\n".join([
        f"{subckt} pulse response",
        *port_lines(subckt),
        f"vp sp 0 pwl({pairs_p})",
        f"vn sn 0 pwl({pairs_n})",
        ".control",
        f"tran {TIME_STEP:g} {PULSE_STOP:g} 0 {TIME_STEP:g}",
        "wrdata tran.txt v(op)-v(on)",
        "rusage totcputime",
        ".endc",
        ".end",
    ]) + "\n"


def channel_ac(subckt="channel", folder=None):
    """Frequencies from DC in equal steps and the complex SDD21 at each."""
    with tempfile.TemporaryDirectory(prefix="channel_ac_") as scratch:
        folder = pathlib.Path(folder or scratch)
        run_ngspice(ac_deck(subckt), folder)
        _, dc = read_wrdata(folder / "dc.txt", ["sdd"], minimum_rows=1)
        freq, parts = read_wrdata(folder / "ac.txt", ["real", "imag"])
    response = parts["real"] + 1j * parts["imag"]
    return np.concatenate([[0.0], freq]), np.concatenate([[dc["sdd"][0]], response])


def channel_pulse(subckt="channel", folder=None):
    """Differential output for a unit EMF pulse through 50 ohm ports."""
    with tempfile.TemporaryDirectory(prefix="channel_pulse_") as scratch:
        folder = pathlib.Path(folder or scratch)
        run_ngspice(pulse_deck(subckt), folder)
        time, values = read_wrdata(folder / "tran.txt", ["vout"])
    return time, values["vout"]


def pulse_from_s21(freq, s21, time):
    """Output for the same pulse, from S21 by inverse FFT; V2 = S21*Vs/2 between matched ports."""
    step = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step) or freq[0] != 0:
        raise ValueError("S21 must be on equal steps from DC")
    dt = time[1] - time[0]
    count = int(round(1 / (step * dt)))
    grid = np.arange(count) * dt
    source = np.fft.rfft(pulse_source(grid))
    response = np.zeros(len(source), dtype=complex)
    used = min(len(freq), len(source))
    response[:used] = s21[:used]
    output = np.fft.irfft(source * response / 2, count)
    return np.interp(time, grid, output)


def cursors(time, pulse, post=3):
    """Peak value, its time, and the post-cursors one UI apart."""
    peak = int(np.argmax(pulse))
    peak_time = time[peak]
    later = peak_time + UNIT_INTERVAL * np.arange(1, post + 1)
    return pulse[peak], peak_time, np.interp(later, time, pulse)


def pulse_difference(time, simulated, predicted, start=0.0, stop=PULSE_STOP):
    """Largest difference of two pulse responses over the window, as a fraction of the peak."""
    time = np.asarray(time, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if time.size < 2 or simulated.shape != time.shape or predicted.shape != time.shape:
        raise ValueError("pulses must be sampled on the same time points")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"pulse covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time >= start) & (time <= stop)
    peak = simulated[inside].max()
    if not np.isfinite(peak) or peak <= 0:
        raise ValueError("the simulated pulse has no positive peak")
    return float(np.abs(simulated[inside] - predicted[inside]).max() / peak)


def compare_pulses(time, simulated, predicted, tolerance=0.02):
    """True when the pulses agree within a fraction of the simulated peak at every point."""
    return pulse_difference(time, simulated, predicted) <= tolerance

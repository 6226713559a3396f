"""Vote step, demux timing and decision time"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelBenchError  # noqa: E402
from rxmeas.measure import MeasurementError  # noqa: E402
from rxmeas.wrdata import WrdataError  # noqa: E402

VDD = 1.2
RAMP = 40e-12
STEP = 2e-12
RING = 400e6
VOTE_STEP = 1.5e6
CK200_DELAY = 0.18e-9
BENCH_ERRORS = (ModelBenchError, MeasurementError, WrdataError)


# rail-to-rail waveforms with known edges

def digital(time, instants, lead=0.5, level=0):
    """Wave from level (0 or 1) whose k-th ramp passes instants[k] after lead of its ramp time.

    With lead 0.5 each instant is a vdd/2 crossing. With lead 0.9 it is the
    90% crossing of a rise and the 10% crossing of a fall.
    """
    points, values = [time[0]], [level * VDD]
    for instant in instants:
        start = instant - lead * RAMP
        points += [start, start + RAMP]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    points.append(time[-1])
    values.append(level * VDD)
    return np.interp(time, points, values)


def rising_edges(frequency, stop, first=0.3e-9):
    return np.arange(first, stop, 1 / frequency)


def demux_edges(ck0, launch, stop):
    """ck200 and output instants for ck0 rises, with each output launched after a ck200 fall.

    ck200 toggles CK200_DELAY after every ck0 rise, rising first, so it falls
    after every second one. Output name toggles launch[name] after each fall.
    """
    ck200 = ck0 + CK200_DELAY
    falls = ck200[1::2]
    outputs = {name: falls + delay for name, delay in launch.items()}
    return ck200[ck200 < stop], {name: edges[edges < stop] for name, edges in outputs.items()}


def demux_waves(time, frequency, launch):
    ck0 = rising_edges(frequency, time[-1] - RAMP)
    ck200, outputs = demux_edges(ck0, launch, time[-1] - RAMP)
    period = 1 / frequency
    values = {"ck0": np.interp(time, *clock_points(ck0, period)),
              "ck200": digital(time, ck200)}
    values.update({name: digital(time, edges) for name, edges in outputs.items()})
    return values


def clock_points(rises, period):
    """Breakpoints of a half-duty clock whose rises cross vdd/2 at the given instants."""
    instants = np.sort(np.concatenate([rises, rises + period / 2]))
    points, values = [0.0], [0.0]
    level = 0
    for instant in instants:
        points += [instant - RAMP / 2, instant + RAMP / 2]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    return np.array(points), np.array(values)


# vote runs written as ngspice wrdata

LAUNCH = {"dw0": 0.21e-9, "dw1": 0.37e-9, "ew0": 0.26e-9}
OUTPUTS = list(LAUNCH)
SIGNALS = ["ck0", "ck200", "up0", "dn0"] + OUTPUTS


def write_vote_run(path, frequency, up, down, launch=LAUNCH):
    """One vote run: ck0 at frequency, static leg levels up and down (fractions of vdd)."""
    time = np.arange(0, 16.6e-9, STEP)
    values = demux_waves(time, frequency, launch)
    values["up0"] = np.full_like(time, up * VDD)
    values["dn0"] = np.full_like(time, down * VDD)
    columns = []
    for name in SIGNALS:
        columns += [time, values[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")
    print(f"wrote {path.name}: ck0 at {frequency / 1e6:.3f} MHz, up {up}, down {down}")


def vote_env(tmp_path):
    return {"vdd": VDD, "folder": tmp_path}


def write_both(tmp_path, late_frequency, early_frequency):
    write_vote_run(tmp_path / "vote_late.dat", late_frequency, 1, 0)
    write_vote_run(tmp_path / "vote_early.dat", early_frequency, 0, 1)


def test_vote_step_known_answer(tmp_path):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    step, frequency, timing = model.vote_step_from(vote_env(tmp_path), OUTPUTS)
    print(f"step {step / 1e6:.6f} MHz, late {frequency['late'] / 1e6:.6f} MHz, "
          f"early {frequency['early'] / 1e6:.6f} MHz")
    assert step == pytest.approx(VOTE_STEP, rel=1e-9)
    assert frequency["late"] == pytest.approx(RING + 4 * VOTE_STEP, rel=1e-12)
    assert frequency["early"] == pytest.approx(RING - 4 * VOTE_STEP, rel=1e-12)
    assert timing["ck200_delay_s"] == pytest.approx(CK200_DELAY, abs=1e-15)
    assert timing["launch_delay_s"] == pytest.approx(max(LAUNCH.values()), abs=1e-15)


def test_vote_step_sign_follows_the_frequencies(tmp_path):
    # Swap the frequencies only, because swapped files no longer match their leg levels.
    write_both(tmp_path, RING - 4 * VOTE_STEP, RING + 4 * VOTE_STEP)
    step, _, _ = model.vote_step_from(vote_env(tmp_path), OUTPUTS)
    print(f"swapped frequencies give a step of {step / 1e6:.6f} MHz")
    assert step == pytest.approx(-VOTE_STEP, rel=1e-9)


def test_vote_step_rejects_swapped_files(tmp_path):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    late, early = tmp_path / "vote_late.dat", tmp_path / "vote_early.dat"
    text = late.read_text()
    late.write_text(early.read_text())
    early.write_text(text)
    with pytest.raises(ModelBenchError, match="leg 0"):
        model.vote_step_from(vote_env(tmp_path), OUTPUTS)


@pytest.mark.parametrize("up, down", [(0.5, 0.5), (1, 1), (0, 0)])
def test_vote_step_rejects_leg_levels(tmp_path, up, down):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    write_vote_run(tmp_path / "vote_late.dat", RING + 4 * VOTE_STEP, up, down)
    with pytest.raises(ModelBenchError):
        model.vote_step_from(vote_env(tmp_path), OUTPUTS)


@pytest.mark.parametrize("name", ["vote_late.dat", "vote_early.dat"])
def test_vote_step_fails_on_a_missing_file(tmp_path, name):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    (tmp_path / name).unlink()
    with pytest.raises(BENCH_ERRORS):
        model.vote_step_from(vote_env(tmp_path), OUTPUTS)


@pytest.mark.parametrize("damage", ["word", "short row", "cut", "empty"])
def test_vote_step_fails_on_a_garbled_file(tmp_path, damage):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    path = tmp_path / "vote_early.dat"
    lines = path.read_text().splitlines()
    if damage == "word":
        fields = lines[4500].split()
        fields[3] = "nan"
        lines[4500] = " ".join(fields)
    elif damage == "short row":
        lines[4500] = " ".join(lines[4500].split()[:-1])
    elif damage == "cut":
        lines = lines[:4000]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    print(f"vote_early.dat damaged: {damage}")
    with pytest.raises(BENCH_ERRORS):
        model.vote_step_from(vote_env(tmp_path), OUTPUTS)


def test_vote_step_fails_on_a_stopped_clock(tmp_path):
    write_both(tmp_path, RING + 4 * VOTE_STEP, RING - 4 * VOTE_STEP)
    path = tmp_path / "vote_early.dat"
    table = np.loadtxt(path)
    table[:, 1] = 0.0
    np.savetxt(path, table, fmt="%.15e")
    with pytest.raises(BENCH_ERRORS):
        model.vote_step_from(vote_env(tmp_path), OUTPUTS)


# demux delays

@pytest.mark.parametrize("launch", [
    {"dw0": 0.41e-9, "dw1": 0.22e-9, "ew0": 0.3e-9, "ew1": 0.25e-9},
    {"dw0": 0.22e-9, "dw1": 0.3e-9, "ew0": 0.25e-9, "ew1": 0.41e-9},
])
def test_demux_delays_known_answer(launch):
    time = np.arange(0, 30e-9, STEP)
    values = demux_waves(time, RING, launch)
    timing = model.demux_delays(time, values, list(launch), VDD)
    print(f"ck200 delay {timing['ck200_delay_s'] * 1e12:.3f} ps, "
          f"launch delay {timing['launch_delay_s'] * 1e12:.3f} ps "
          f"from {timing['launches']} launches")
    assert timing["ck200_delay_s"] == pytest.approx(CK200_DELAY, abs=1e-15)
    assert timing["launch_delay_s"] == pytest.approx(0.41e-9, abs=1e-15)
    assert timing["launches"] == 4 * 5


@pytest.mark.parametrize("late", ["first", "last"])
def test_demux_launch_takes_the_latest_in_time(late):
    # Give one output a single late launch, at the first or the last fall after the start.
    time = np.arange(0, 30e-9, STEP)
    values = demux_waves(time, RING, {"dw0": 0.2e-9})
    ck200 = model.measure.crossings(time, values["ck200"], VDD / 2, -1)
    falls = ck200[ck200 > 5e-9]
    fall = falls[0] if late == "first" else falls[-1]
    values["ew0"] = digital(time, [fall + 0.44e-9])
    timing = model.demux_delays(time, values, ["dw0", "ew0"], VDD)
    print(f"late launch at the {late} fall: {timing['launch_delay_s'] * 1e12:.3f} ps")
    assert timing["launch_delay_s"] == pytest.approx(0.44e-9, abs=1e-15)


def test_demux_delays_follow_the_falling_edge_of_ck200():
    # Launch from ck200 rises instead, so a measurement from the falls reads 1.25 ns more.
    time = np.arange(0, 30e-9, STEP)
    values = demux_waves(time, RING, {"dw0": 0.3e-9})
    rises = model.measure.crossings(time, values["ck200"], VDD / 2, 1)
    values["dw0"] = digital(time, rises + 0.3e-9)
    timing = model.demux_delays(time, values, ["dw0"], VDD)
    assert timing["launch_delay_s"] == pytest.approx(0.3e-9 + 2.5e-9, abs=1e-15)


@pytest.mark.parametrize("damage", ["flat ck200", "flat ck0", "still outputs", "nan output",
                                    "nan ck200"])
def test_demux_delays_reject_damaged_waves(damage):
    time = np.arange(0, 30e-9, STEP)
    launch = {"dw0": 0.41e-9, "dw1": 0.22e-9}
    values = demux_waves(time, RING, launch)
    if damage == "flat ck200":
        values["ck200"] = np.zeros_like(time)
    elif damage == "flat ck0":
        values["ck0"] = np.full_like(time, VDD)
    elif damage == "still outputs":
        values["dw0"] = values["dw1"] = np.zeros_like(time)
    elif damage == "nan output":
        values["dw0"] = np.where(time > 20e-9, np.nan, values["dw0"])
    else:
        values["ck200"] = np.where((time > 12e-9) & (time < 13e-9), np.nan, values["ck200"])
    print(f"demux waves damaged: {damage}")
    with pytest.raises(BENCH_ERRORS):
        model.demux_delays(time, values, list(launch), VDD)


# decision time

def decision_waves(delays, period=2.5e-9, first=1.3e-9):
    time = np.arange(0, first + (len(delays) + 1) * period, 1e-12)
    edges = first + period * np.arange(len(delays) + 1)
    clock = np.interp(time, *clock_points(edges, period))
    output = digital(time, edges[:-1] + np.array(delays), lead=0.9)
    return time, clock, output, edges


@pytest.mark.parametrize("delays", [
    [0.47e-9, 0.31e-9, 0.36e-9, 0.31e-9],
    [0.31e-9, 0.36e-9, 0.31e-9, 0.47e-9],
    [0.36e-9, 0.47e-9, 0.31e-9, 0.33e-9],
])
def test_decision_time_takes_the_longest(delays):
    time, clock, output, edges = decision_waves(delays)
    measured = model.decision_time(time, clock, output, VDD, start=edges[0] - 0.1e-9)
    print(f"delays {[round(d * 1e12) for d in delays]} ps give {measured * 1e12:.3f} ps")
    assert measured == pytest.approx(max(delays), abs=1e-15)


def test_decision_time_uses_the_settled_levels():
    # A fall judged at vdd/2 or at 90% would read earlier than its 10% crossing.
    delays = [0.3e-9, 0.45e-9, 0.3e-9, 0.3e-9]
    time, clock, output, edges = decision_waves(delays)
    measured = model.decision_time(time, clock, output, VDD, start=edges[0] - 0.1e-9)
    assert measured == pytest.approx(0.45e-9, abs=1e-15)
    half = digital(time, edges[:-1] + np.array(delays), lead=0.5)
    assert model.decision_time(time, clock, half, VDD, start=edges[0] - 0.1e-9) == \
        pytest.approx(0.45e-9 + 0.4 * RAMP, abs=1e-15)


@pytest.mark.parametrize("damage", ["no decision", "one decision", "late output",
                                    "nan output", "nan clock", "short output"])
def test_decision_time_rejects_damaged_waves(damage):
    delays = [0.47e-9, 0.31e-9, 0.36e-9, 0.31e-9]
    time, clock, output, edges = decision_waves(delays)
    start = edges[0] - 0.1e-9
    if damage == "no decision":
        output = np.zeros_like(time)
    elif damage == "one decision":
        start = edges[-2] - 0.1e-9
    elif damage == "late output":
        output = digital(time, edges[:-1] + 2.6e-9, lead=0.9)
    elif damage == "nan output":
        output = np.where(time > edges[-2], np.nan, output)
    elif damage == "nan clock":
        clock = np.where(np.abs(time - edges[-1]) < 0.1e-9, np.nan, clock)
    else:
        output = output[:-10]
    print(f"decision waves damaged: {damage}")
    with pytest.raises(BENCH_ERRORS):
        model.decision_time(time, clock, output, VDD, start=start)

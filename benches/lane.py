#!/usr/bin/env python3
"""Lane bench"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rxmeas import measure  # noqa: E402
from rxmeas.ngspice import BenchError, code_sources, run_deck, spent  # noqa: E402
from rxmeas.tx import PRBS7_PERIOD, UNIT_INTERVAL, prbs7, tx_subckt  # noqa: E402

RING_TARGET = 1 / (4 * UNIT_INTERVAL)
RING_PERIOD = 1 / RING_TARGET
LANE_TOP = ROOT / "lane" / "lane.spice"
TIME_STEP = 20e-12

# Bit budget in UI of the transmitter. pd_en rises after the quiet bits, and
# counting starts after the settling bits. The total leaves room for a whole
# PRBS7 period of the eye inside the counted stretch behind the channel delay.
QUIET_BITS = 50
SETTLE_BITS = 100
TOTAL_BITS = 294
COUNTED_MINIMUM = 128
EYE_BITS = PRBS7_PERIOD

# The ring has settled from its start by 20 ns (the period moves less than
# 100 ppm after it). The clock-part table in model.py uses the same window.
RING_WINDOW = (20e-9, 31e-9)

# training's start code, also used by the quiet run
BOOST_START = 3

# fine step at pd_en, about 0.3 %
FINE_STEP = 3
FINE_TOP = 511

# The lane and its model comparison read the 14 dB channel alone, and the
# pulse check is a figure of the model bench.
LANE_CHANNELS = ("channel_14db",)

# recovered phase
PHASE_SPAN = 32
LOCK_TOLERANCE = 0.1

# slicer voltage below which a decision is not judged, beyond the sampler offset
SLICER_MARGIN = 0.025

DIGITAL_OUTPUTS = [f"dw{k}" for k in range(8)] + [f"ew{k}" for k in range(8)]


def fixture(env, codes, bits, pd_enable_at, fine_step=None):
    """Bench around the lane: transmitter, channel, supply, bias, codes and logic loads."""
    import model

    vdd = env["vdd"]
    lines = [
        "lane bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'lane' / 'wires.spice'}",
        f".include {LANE_TOP}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        tx_subckt(bits),
        "vdd vdd 0 {vdd}",
        "xtx txp txn tx",
        "xch txp txn rxp rxn channel",
    ]

    # bench bias current, from the supply through a mirror's output resistance
    lines += ["ibias vdd ibias 50u", "rbias vdd ibias 1meg"]

    # codes and pd_en from the logic's flops, the fine code stepping with pd_en
    step = None if fine_step is None else (pd_enable_at, fine_step)
    lines += code_sources("boost", 3, codes["boost"], vdd)
    lines += code_sources("band", 4, codes["band"], vdd)
    lines += code_sources("fine", model.FINE_BITS, codes["fine"], vdd, step=step)
    lines.append(f"vpd_en pd_en_drv 0 pwl(0 0 {pd_enable_at:g} 0 {pd_enable_at + 100e-12:g} {vdd:g})")
    lines.append("rpd_en pd_en_drv pd_en 100")

    lines += [
        "xlane rxp rxn ibias boost0 boost1 boost2 band0 band1 band2 band3",
        "+ " + " ".join(f"fine{k}" for k in range(model.FINE_BITS)) + " pd_en",
        "+ " + " ".join(DIGITAL_OUTPUTS) + " ck200 vdd 0 lane",
    ]

    # logic input flops as loads: one gate and 20 fF of route each
    for name in DIGITAL_OUTPUTS + ["ck200"]:
        lines.append(f"xln{name} {name}_q {name} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
        lines.append(f"xlp{name} {name}_q {name} vdd vdd sg13_lv_pmos w=1u l=0.13u")
        lines.append(f"xlw{name} {name} 0 cparasitic c=20f")
    return lines


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# ring correction

def table_code_frequency(ring, band, fine):
    """Clock-part table frequency at one code, quadratic in the fine code as the model reads it."""
    table = np.asarray(ring["frequency_hz"], dtype=float)
    codes = np.asarray(ring["fine_codes"], dtype=float)
    if table.ndim != 2 or table.shape != (16, 3) or codes.shape != (3,):
        raise BenchError(f"ring table of shape {table.shape} is not 16 bands by 3 fine codes")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("the ring table holds a value that is not a positive frequency")
    if not 0 <= band < 16 or not codes[0] <= fine <= codes[-1]:
        raise BenchError(f"band {band}, fine {fine} is outside the ring table")
    return float(np.polyval(np.polyfit(codes, table[band], 2), fine))


def quiet_frequency(env, time, values):
    """Ring frequency of a lane run in the window before pd_en, from its ck0."""
    if RING_WINDOW[1] > QUIET_BITS * UNIT_INTERVAL:
        raise BenchError("the ring window ends after pd_en")
    return measure.ring_frequency(time, values["ck0"], env["vdd"], *RING_WINDOW)


def quiet_run(env, codes):
    """Whole lane over the quiet bits only, pd_en low throughout; its ring frequency."""
    lines = fixture(env, codes, QUIET_BITS, pd_enable_at=2 * QUIET_BITS * UNIT_INTERVAL)
    time, values = run_deck(env, "quiet", lines, {"ck0": "v(xlane.ck0)"},
                            QUIET_BITS * UNIT_INTERVAL, TIME_STEP)
    return quiet_frequency(env, time, values)


def correct_ring(env, measurements, codes, lane_frequency):
    """Scale the clock-part table to the whole lane's quiet ring at the given codes."""
    band, fine = codes["band"], codes["fine"]
    table_frequency = table_code_frequency(measurements["ring"], band, fine)
    correction = lane_frequency / table_frequency
    measurements["ring"]["correction"] = correction
    print(f"quiet_band = {band}")
    print(f"quiet_fine = {fine}")
    print(f"quiet_table_mhz = {table_frequency / 1e6:.4f}")
    print(f"quiet_lane_mhz = {lane_frequency / 1e6:.4f}")
    print(f"ring_correction_ppm = {1e6 * (correction - 1):.1f}", flush=True)
    return correction


# lane run

def lane_codes(trained):
    """Band and boost as trained, the rounded time-averaged fine code, and its step.

    The step continues the rounding of the averaged code, so it moves away from
    the code that the corrected table puts at 400 MHz.
    """
    for key in ("band", "boost", "fine_average"):
        if key not in trained:
            raise BenchError(f"training gave no {key}")
    average = float(trained["fine_average"])
    fine = int(round(average))
    if not 0 <= fine <= FINE_TOP:
        raise BenchError(f"time-averaged fine code {average:.2f} is outside 0 to {FINE_TOP}")
    step = FINE_STEP if fine >= average else -FINE_STEP
    if not 0 <= fine + step <= FINE_TOP:
        step = -step
    return {"band": int(trained["band"]), "fine": fine, "boost": int(trained["boost"]),
            "fine_step": fine + step}


def lane_signals():
    """Names and ngspice vectors written by the lane run."""
    signals = {
        "rxp": "v(rxp)", "rxn": "v(rxn)",
        "slp": "v(xlane.slp)", "sln": "v(xlane.sln)",
        "ck0": "v(xlane.ck0)", "ck200": "v(ck200)",
        "supply": "i(vdd)",
    }
    signals.update({name: f"v({name})" for name in DIGITAL_OUTPUTS})
    for k in range(4):
        signals[f"up{k}"] = f"v(xlane.xpd.up{k})"
        signals[f"dn{k}"] = f"v(xlane.xpd.dn{k})"
    return signals


def lane_run(env, codes, name="lane"):
    lines = fixture(env, codes, TOTAL_BITS, QUIET_BITS * UNIT_INTERVAL,
                    fine_step=codes["fine_step"])
    return run_deck(env, name, lines, lane_signals(), TOTAL_BITS * UNIT_INTERVAL, TIME_STEP)


# figures

FORMATS = {
    "eye_height_mv": ".2f", "eye_width_ui": ".4f", "chain_delay_ns": ".4f",
    "data_margin_mv": ".2f", "energy_pj_per_bit": ".3f", "pin_mean_mv": ".3f",
    "ring_mhz": ".4f", "ring_error_ppm": ".1f", "phase_drift_ui": ".4f",
    "votes_up": ".1f", "votes_down": ".1f", "vote_balance": ".4f",
    "model_eye_height_mv": ".2f", "eye_height_error_pct": ".2f",
}


class Figures(dict):
    """Figures in print order, each printed as it is set when shown."""

    def __init__(self, show=False):
        super().__init__()
        self.show = show

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        if self.show:
            print(f"{name} = {value:{FORMATS.get(name, '')}}", flush=True)


def lane_figures(env, time, values, show=False):
    """Every lane figure from one run, printed as it is measured when shown.

    A measurement that fails raises after the figures before it were printed.
    """
    vdd = env["vdd"]
    bits = prbs7(TOTAL_BITS)
    pd_enable_at = QUIET_BITS * UNIT_INTERVAL
    count_start = (QUIET_BITS + SETTLE_BITS) * UNIT_INTERVAL
    stop = time[-1]
    figures = Figures(show)

    # demux words captured on rising ck200 after the settling bits
    captures = measure.crossings(time, values["ck200"], vdd / 2)
    captures = captures[captures >= count_start]
    words = {name: [int(v > vdd / 2) for v in np.interp(captures, time, values[name])]
             for name in DIGITAL_OUTPUTS}
    received = [words[f"dw{k}"][n] for n in range(len(captures)) for k in range(8)]
    errors, compared, offset = measure.prbs_errors(received, minimum=COUNTED_MINIMUM)
    figures["errors"] = errors
    figures["bits"] = compared
    figures["prbs_offset"] = offset

    # edge and data words against decisions read off the slicer waveform
    differential = values["slp"] - values["sln"]
    clock_edges, slicer = measure.slicer_periods(time, differential, values["ck0"], vdd)
    periods = measure.demux_periods([{name: words[name][n] for name in DIGITAL_OUTPUTS}
                                     for n in range(len(captures))])
    data_mismatches, edge_mismatches, edges_checked, shift = measure.edge_mismatches(
        periods, slicer, SLICER_MARGIN)
    figures["data_slicer_mismatches"] = data_mismatches
    figures["edge_mismatches"] = edge_mismatches
    figures["edges_checked"] = edges_checked

    # eye about the slicer threshold, one PRBS7 period inside the counted stretch
    counted = slice(shift, shift + len(periods))
    stretch = (clock_edges[shift], clock_edges[shift + len(periods)])
    delay = measure.channel_delay(time, differential, bits)
    first = measure.fold_start(stretch, delay, EYE_BITS)
    eye = measure.eye(time, differential, bits, first, EYE_BITS, delay=delay)
    figures["eye_height_mv"] = eye["height"]
    figures["eye_width_ui"] = eye["width"]
    figures["eye_first_bit"] = first
    figures["chain_delay_ns"] = 1e9 * delay

    # margin at the data samplers' own instants
    pattern = prbs7(PRBS7_PERIOD)
    data_values = slicer[counted, 0::2].reshape(-1)
    expected = [pattern[(k + offset) % PRBS7_PERIOD] for k in range(data_values.size)]
    figures["data_margin_mv"] = measure.data_margin(data_values, expected)

    energy = measure.energy_per_bit(time, values["supply"], vdd, count_start, stop)
    figures["energy_pj_per_bit"] = energy

    # pin mean over exactly one PRBS7 period, so the pattern's own content cancels
    figures["pin_mean_mv"] = measure.mean_differential(
        time, values["rxp"], values["rxn"], count_start,
        count_start + PRBS7_PERIOD * UNIT_INTERVAL)

    # free-running ring at the lane's codes while pd_en is low
    ring = measure.ring_frequency(time, values["ck0"], vdd, *RING_WINDOW)
    figures["ring_mhz"] = ring / 1e6
    figures["ring_error_ppm"] = measure.ppm_error(ring, RING_TARGET)

    # recovered phase of the data instants against the delayed bit clock
    instants = measure.phase_instants(clock_edges)[:, 0::2]
    counted_phase = measure.sampling_phase(instants[counted].reshape(-1), delay)
    figures["phase_drift_ui"] = measure.phase_drift(counted_phase, PHASE_SPAN)
    after_enable = (clock_edges[:-1] >= pd_enable_at) & (np.arange(len(clock_edges) - 1)
                                                         < shift + len(periods))
    pull_in = measure.sampling_phase(instants[after_enable].reshape(-1), delay)

    # the counted bits end the pull-in sequence and span several dither cycles
    figures["bits_to_lock"] = measure.bits_to_lock(pull_in, counted_phase.size, LOCK_TOLERANCE)

    # proportional path votes after settling
    up = down = 0.0
    for k in range(4):
        votes = measure.vote_balance(time, values[f"up{k}"], values[f"dn{k}"], vdd,
                                     RING_PERIOD, count_start, stop)
        up += votes[0]
        down += votes[1]
    figures["votes_up"] = up
    figures["votes_down"] = down
    figures["vote_balance"] = (up - down) / (up + down) if up + down > 0 else 0.0
    return figures


def main_lane(env):
    import model

    print(f"lane bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    start = cpu_seconds()

    # check the table's window against the lane's
    table_window = (getattr(model, "RING_WINDOW_START", None),
                    getattr(model, "RING_WINDOW_STOP", None))
    if table_window != RING_WINDOW:
        raise BenchError(f"the ring table's window {table_window} differs from the lane's "
                         f"{RING_WINDOW}")

    # blocks, ring correction and training at 0 ppm
    measurements = model.measure_blocks(env, channels=LANE_CHANNELS, check=False)
    blocks = cpu_seconds()
    # A quiet run of the whole lane at the codes of a first training corrects the
    # clock-part table, because the whole lane's offset from the table differs
    # from band to band (its loads and wires are not the clock part's).
    # The model trains again on the corrected table, and the lane runs once at
    # those codes. Its own quiet bits give the free-running error at them.
    first = lane_codes(model.train(env, measurements, ppm=0.0, boost_start=BOOST_START))
    print(f"first training: band {first['band']}, fine {first['fine']}, boost {first['boost']}",
          flush=True)
    correct_ring(env, measurements, first, quiet_run(env, first))
    trained = model.train(env, measurements, ppm=0.0, boost_start=BOOST_START)
    codes = lane_codes(trained)
    print(f"lane codes: band {codes['band']}, fine {codes['fine']} "
          f"(average {float(trained['fine_average']):.2f}), stepped to {codes['fine_step']} "
          f"at pd_en, boost {codes['boost']}", flush=True)
    time, values = lane_run(env, codes)
    lane = cpu_seconds()
    for name in ("band", "fine", "fine_step", "boost"):
        print(f"{name}_code = {codes[name]}", flush=True)
    figures = lane_figures(env, time, values, show=True)
    model_eye = model.model_eye(env, measurements, codes, prbs7(TOTAL_BITS),
                                figures["eye_first_bit"], EYE_BITS)
    figures["model_eye_height_mv"] = model_eye["height_mv"]
    if figures["eye_height_mv"] <= 0:
        raise BenchError("the lane's eye is closed, so the model's eye has nothing to match")
    figures["eye_height_error_pct"] = (100 * abs(model_eye["height_mv"] - figures["eye_height_mv"])
                                       / figures["eye_height_mv"])
    print(f"CPU time: blocks {blocks - start:.0f} s, quiet {spent('quiet'):.0f} s, "
          f"lane {spent('lane'):.0f} s, "
          f"training and lane {lane - blocks:.0f} s, total {cpu_seconds() - start:.0f} s",
          flush=True)

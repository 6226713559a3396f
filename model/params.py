#!/usr/bin/env python3
"""Model parameter file from block measurements"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

CHANNELS = ("14db", "18db", "28db", "42db")
CODES = 8
NEAR_UNIT_INTERVALS = 10
NEAR_MAX = 4096
FAR_MAX = 512
# bits of transmit history that model/line_model.sv keeps
HISTORY = 512
TRANSFER_POINTS = 129
RING_FINE_CODES = [0, 256, 511]
BANDS = 16


class ParameterError(ValueError):
    pass


def field(data, path, kind=float):
    """Value at a dotted path, checked for its type."""
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"measurement file lacks {path}")
        value = value[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path} must be a finite number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{path} must be an integer, not {value!r}")
        return value
    if kind is str:
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{path} must be a non-empty text")
        return value.strip()
    return value


def numbers(value, path, length=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{path} must be a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{path} must be a flat list of finite numbers")
    if length is not None and array.size != length:
        raise ParameterError(f"{path} has {array.size} values, {length} expected")
    return array


# channel and CTLE as step responses

def step_responses(pulses, step, unit_interval, minimum_window=0.0):
    """Step responses on a grid that divides the unit interval, one row per code.

    A pulse shorter than the minimum window is extended with zeros, which is
    allowed only when it has died out by its last sample.
    """
    per_ui = round(unit_interval / step)
    if per_ui < 4:
        raise ParameterError(f"pulse step {step:g} s is coarser than UI/4")
    grid = unit_interval / per_ui
    length = min(p.size for p in pulses)
    source = np.arange(length) * step
    if source[-1] < minimum_window:
        if any(abs(p[length - 1]) > 1e-3 * np.abs(p).max() for p in pulses):
            raise ParameterError(f"a pulse window of {source[-1] * 1e9:.2f} ns ends before "
                                 "the response has died out")
        source = np.append(source, minimum_window)
        pulses = [np.append(p[:length], 0.0) for p in pulses]
        length += 1
    target = np.arange(int(source[-1] / grid + 1e-9) + 1) * grid
    steps = []
    for pulse in pulses:
        resampled = np.interp(target, source, pulse[:length])
        total = resampled.copy()
        for i in range(per_ui, total.size):
            total[i] += total[i - per_ui]
        steps.append(total)
    return grid, np.array(steps)


def channel_tables(name, entry, unit_interval):
    step = field(entry, "step_s")
    codes = field(entry, "codes", list)
    if not isinstance(codes, list) or len(codes) != CODES:
        raise ParameterError(f"pulse.{name}.codes must hold {CODES} responses")
    pulses = [numbers(c, f"pulse.{name}.codes[{k}]") for k, c in enumerate(codes)]
    if any(p.max() <= 0 for p in pulses):
        raise ParameterError(f"pulse.{name} has a response with no positive peak")

    # start one UI before the earliest response leaves zero
    grid, steps = step_responses(pulses, step, unit_interval)
    per_ui = round(unit_interval / grid)
    settled = np.abs(steps).max(axis=1, keepdims=True)
    moving = np.nonzero(np.any(np.abs(steps) > 1e-3 * settled, axis=0))[0]
    first = max(int(moving[0]) - per_ui, 0)
    start = first * grid
    near_bits = math.ceil((start + NEAR_UNIT_INTERVALS * unit_interval) / unit_interval - 1e-9)

    # extend a pulse that has died out early, so the far table has a few points
    grid, steps = step_responses(pulses, step, unit_interval, (near_bits + 3) * unit_interval)
    window = (steps.shape[1] - 1) * grid
    last = (near_bits + 1) * per_ui
    far_last = int(window / unit_interval + 1e-9)
    if far_last <= near_bits + 1:
        raise ParameterError(f"pulse.{name} window of {window * 1e9:.1f} ns ends inside the near part")
    near = steps[:, first:last + 1]
    far = steps[:, np.arange(near_bits, far_last + 1) * per_ui]
    if near.shape[1] > NEAR_MAX or far.shape[1] > FAR_MAX:
        raise ParameterError(f"pulse.{name} tables exceed the model's sizes")
    # The line model's history holds the near and far bits and the two it sends ahead.
    if near_bits + far.shape[1] + 2 > HISTORY:
        raise ParameterError(f"pulse.{name} window of {window * 1e9:.1f} ns reaches past the "
                             f"model's {HISTORY} bits of history")
    return {"grid": grid, "start": start, "near_bits": near_bits, "near": near, "far": far}


def transfer_tables(data):
    codes = field(data, "dc_transfer.codes", list)
    if not isinstance(codes, list) or len(codes) != CODES:
        raise ParameterError(f"dc_transfer.codes must hold {CODES} entries")
    curves = []
    for k, entry in enumerate(codes):
        linear = numbers(field(entry, "linear_v", list), f"dc_transfer.codes[{k}].linear_v")
        output = numbers(field(entry, "output_v", list), f"dc_transfer.codes[{k}].output_v",
                         linear.size)
        if linear.size < 3 or np.any(np.diff(linear) <= 0) or np.any(np.diff(output) <= 0):
            raise ParameterError(f"dc_transfer.codes[{k}] must rise strictly with its input")
        if linear[0] >= 0 or linear[-1] <= 0:
            raise ParameterError(f"dc_transfer.codes[{k}] must span both polarities")
        curves.append((linear, output))
    low = max(c[0][0] for c in curves)
    high = min(c[0][-1] for c in curves)
    grid = np.linspace(low, high, TRANSFER_POINTS)
    return low, grid[1] - grid[0], [np.interp(grid, *c) for c in curves]


def ring_table(data):
    fine = field(data, "ring.fine_codes", list)
    if fine != RING_FINE_CODES:
        raise ParameterError(f"ring.fine_codes must be {RING_FINE_CODES}")
    table = field(data, "ring.frequency_hz", list)
    if not isinstance(table, list) or len(table) != BANDS:
        raise ParameterError(f"ring.frequency_hz must hold {BANDS} bands")
    rows = [numbers(row, f"ring.frequency_hz[{b}]", 3) for b, row in enumerate(table)]
    for b, row in enumerate(rows):
        if np.any(row <= 0) or np.any(np.diff(row) <= 0):
            raise ParameterError(f"ring band {b} must rise with the fine code")
    return rows


def pushing_table(data):
    """Frequencies and pushing of the ring's supply table, frequencies rising."""
    frequency = numbers(field(data, "ring.pushing_frequency_hz", list), "ring.pushing_frequency_hz")
    pushing = numbers(field(data, "ring.pushing_pct_per_v", list), "ring.pushing_pct_per_v",
                      frequency.size)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ParameterError("ring.pushing_frequency_hz must hold two or more positive, rising "
                             "frequencies")
    return frequency, pushing


def measured_channels(data):
    """Channels whose pulses the measurements hold, in the model's order; every one without a
    channel list."""
    if "channels" not in data:
        return list(CHANNELS)
    listed = data["channels"]
    if (not isinstance(listed, list) or CHANNELS[0] not in listed
            or any(name not in CHANNELS for name in listed) or len(set(listed)) != len(listed)):
        raise ParameterError(f"channels must list {CHANNELS[0]} and others of "
                             f"{', '.join(CHANNELS)}, not {listed!r}")
    return [name for name in CHANNELS if name in listed]


# file text

def number(value):
    return f"{value:.7g}"


def line(name, values, source=None):
    values = np.atleast_1d(values)
    text = f"{name} {values.size} " + " ".join(number(v) for v in values)
    return text + (f" # {source}" if source else "")


def parameter_text(data, origin):
    unit_interval = field(data, "unit_interval_s")
    if not 500e-12 < unit_interval < 800e-12:
        raise ParameterError(f"unit_interval_s {unit_interval:g} is not near 625 ps")
    corner = field(data, "corner", str)
    noise = field(data, "sampler.noise_v_rms")
    decision = field(data, "sampler.decision_time_s")
    offsets = numbers(field(data, "sampler.offsets_v", list), "sampler.offsets_v", 8)
    ctle_offsets = numbers(field(data, "ctle.offset_v", list), "ctle.offset_v", CODES)
    ring_jitter = field(data, "jitter.ring_period_rms_s")
    tx_jitter = field(data, "jitter.transmitter_rms_s")
    vote_step = field(data, "ring.vote_step_hz")
    correction = field(data, "ring.correction")
    latency = field(data, "ring.vote_latency_phases", int)
    demux_latency = field(data, "demux.latency_phases", int)
    ck200_delay = field(data, "demux.ck200_delay_s")
    launch_delay = field(data, "demux.launch_delay_s")
    for name, value in [("sampler.noise_v_rms", noise), ("jitter.ring_period_rms_s", ring_jitter),
                        ("jitter.transmitter_rms_s", tx_jitter), ("demux.ck200_delay_s", ck200_delay),
                        ("demux.launch_delay_s", launch_delay)]:
        if value < 0:
            raise ParameterError(f"{name} must not be negative")
    if decision <= 0 or correction <= 0:
        raise ParameterError("decision time and ring correction must be positive")
    if np.any(np.abs(offsets) > 0.1) or np.any(np.abs(ctle_offsets) > 0.1):
        raise ParameterError("an offset beyond 100 mV is not an offset of this slice")
    if not 5 <= latency <= 40 or not 16 <= demux_latency <= 40 or demux_latency % 8:
        raise ParameterError("latencies must be at least 5 phases (vote) and whole periods of "
                             "at least 16 phases (demux)")

    lines = [
        f"# Generated by model/params.py from {origin}, the block measurements that the model bench "
        f"(benches/slice.py model) writes in its run folder; regenerate with: python3 model/params.py {origin} OUTPUT",
        f"# corner {corner}, {field(data, 'vdd'):g} V, {field(data, 'temp'):g} C",
        line("unit_interval_s", unit_interval, "the specification's 1.6 Gb/s"),
    ]
    pulse_source = field(data, "pulse_source", str)

    # channel, pads, termination and CTLE
    measured = measured_channels(data)
    if measured != list(CHANNELS):
        lines.append(f"# channels measured {' '.join(measured)}; the lines of "
                     f"{', '.join(c for c in CHANNELS if c not in measured)} repeat the "
                     f"{measured[0]} tables so that the model loads, and no run may select them")
    grid = None
    tables = {}
    for channel in measured:
        tables[channel] = channel_tables(f"channel_{channel}", field(data, f"pulse.channel_{channel}", dict),
                                         unit_interval)
        if grid is not None and abs(tables[channel]["grid"] - grid) > 1e-18:
            raise ParameterError("the channels' pulse grids differ")
        grid = tables[channel]["grid"]
    lines.append(line("step_grid_s", grid, "params.py: the UI over a whole number of pulse steps"))
    for channel in CHANNELS:
        table = tables.get(channel, tables[measured[0]])
        origin = (f"step response of the {channel} pulses from {pulse_source}" if channel in measured
                  else f"repeats {measured[0]}, not measured")
        lines.append(line(f"step_start_s_{channel}", table["start"],
                          f"params.py: one UI before the first response leaves zero; {origin}"))
        lines.append(line(f"near_bits_{channel}", table["near_bits"],
                          f"params.py: ten UI after step_start; {origin}"))
        for code in range(CODES):
            lines.append(line(f"step_near_{channel}_c{code}", table["near"][code], origin))
            lines.append(line(f"step_far_{channel}_c{code}", table["far"][code], origin))
    first, step, curves = transfer_tables(data)
    transfer_source = field(data, "dc_transfer.source", str)
    lines.append(line("transfer_first_v", first,
                      "params.py: the narrowest code's lowest linear prediction"))
    lines.append(line("transfer_grid_v", step, f"params.py: {TRANSFER_POINTS} points over "
                                               "the range that every code covers"))
    for code, curve in enumerate(curves):
        lines.append(line(f"transfer_v_c{code}", curve, transfer_source))
    lines.append(line("ctle_offset_v", ctle_offsets, field(data, "ctle.offset_source", str)))

    # samplers, ring, phase detector and demux
    lines.append(line("sampler_offset_v", offsets, field(data, "sampler.offset_source", str)))
    lines.append(line("sampler_noise_v_rms", noise, field(data, "sampler.noise_source", str)))
    lines.append(line("sampler_decision_time_s", decision,
                      field(data, "sampler.decision_source", str)))
    ring_source = field(data, "ring.source", str)
    for band, row in enumerate(ring_table(data)):
        lines.append(line(f"ring_band_{band}", row, ring_source))
    lines.append(line("ring_correction", correction, field(data, "ring.correction_source", str)))
    lines.append(line("ring_period_jitter_rms_s", ring_jitter, field(data, "jitter.source", str)))
    lines.append(line("tx_random_jitter_rms_s", tx_jitter, field(data, "jitter.source", str)))
    lines.append(line("vote_step_hz", vote_step, field(data, "ring.vote_step_source", str)))
    pushing_frequency, pushing = pushing_table(data)
    pushing_source = field(data, "ring.pushing_source", str)
    lines.append(line("pushing_frequency_hz", pushing_frequency, pushing_source))
    lines.append(line("pushing_pct_per_v", pushing, pushing_source))
    latency_source = field(data, "latency_source", str)
    lines.append(line("vote_latency_phases", latency, latency_source))
    lines.append(line("demux_latency_phases", demux_latency, latency_source))
    timing_source = field(data, "demux.timing_source", str)
    lines.append(line("ck200_delay_s", ck200_delay, timing_source))
    lines.append(line("launch_delay_s", launch_delay, timing_source))
    return "\n".join(lines) + "\n"


def generate(source, output):
    source = pathlib.Path(source)
    try:
        data = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{source} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{source} does not hold a JSON object")
    text = parameter_text(data, source.name)
    pathlib.Path(output).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measurements", help="measurement JSON of one corner")
    parser.add_argument("output", help="parameter file to write")
    args = parser.parse_args(argv)
    print(f"reading {args.measurements}")
    text = generate(args.measurements, args.output)
    print(f"wrote {text.count(chr(10))} lines to {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, OSError) as error:
        print(f"params.py: {error}", file=sys.stderr)
        sys.exit(1)

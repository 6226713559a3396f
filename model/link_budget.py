#!/usr/bin/env python3
"""Link budget at the slicer inputs"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

CHANNELS = ("14db", "18db", "28db")
PHASES = 64
Q_1E12 = 7.034
DITHER_UIPP = 0.22


class BudgetError(ValueError):
    pass


def cursors(pulse, step, unit_interval, phases=PHASES):
    """Main cursor and the sum of |other cursors| at each phase of the UI around the peak."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise BudgetError("a pulse must be a list of finite numbers")
    if step <= 0 or unit_interval <= 0:
        raise BudgetError("step and unit interval must be positive")
    if -pulse.min() > pulse.max():
        raise BudgetError("the pulse peaks negative, so its sign is swapped")
    time = np.arange(pulse.size) * step
    peak = time[int(np.argmax(pulse))]
    offsets = (np.arange(phases) - phases // 2) * unit_interval / phases
    before = math.ceil((peak + offsets[-1]) / unit_interval)
    after = math.ceil((time[-1] - peak - offsets[0]) / unit_interval)
    shifts = np.arange(-before, after + 1) * unit_interval
    instants = peak + offsets[:, None] + shifts[None, :]
    samples = np.interp(instants, time, pulse, left=0.0, right=0.0)
    main = samples[:, before]
    others = np.abs(samples).sum(axis=1) - np.abs(main)
    return offsets, main, others


def transfer_function(entry):
    if entry is None:
        return lambda v: v
    linear = np.asarray(entry["linear_v"], dtype=float)
    output = np.asarray(entry["output_v"], dtype=float)
    if linear.shape != output.shape or linear.size < 2 or np.any(np.diff(linear) <= 0):
        raise BudgetError("a DC transfer must rise with its input")
    return lambda v: np.interp(v, linear, output)


def eye(pulse, step, unit_interval, transfer=None, phases=PHASES):
    """Worst-case eye of +/-1 data, height in volts and width in UI."""
    offsets, main, others = cursors(pulse, step, unit_interval, phases)
    limit = transfer_function(transfer)
    lowest_one = main - others
    openings = limit(lowest_one) - limit(-lowest_one)
    openings = np.where(lowest_one > 0, openings, 0.0)
    best = int(np.argmax(openings))
    run = longest = 0
    for open_ in np.concatenate([openings > 0, openings > 0]):
        run = run + 1 if open_ else 0
        longest = max(longest, run)
    return {"height_v": float(max(openings[best], 0.0)), "width_ui": min(longest, phases) / phases,
            "main_v": float(main[best]), "others_v": float(others[best]),
            "phase_ui": float(offsets[best] / unit_interval)}


def margins(result, offset_v, noise_v, dither_uipp=DITHER_UIPP):
    """Voltage margin each side of the threshold, and width left after the CDR dither."""
    return {"voltage_margin_v": result["height_v"] / 2 - abs(offset_v) - Q_1E12 * noise_v,
            "timing_margin_ui": result["width_ui"] - dither_uipp}


def budget(data, dither_uipp=DITHER_UIPP):
    """One row for each channel and boost code of a measurement dictionary."""
    try:
        unit_interval = float(data["unit_interval_s"])
        offsets = [float(v) for v in data["sampler"]["offsets_v"]]
        ctle_offsets = [float(v) for v in data["ctle"]["offset_v"]]
        noise = float(data["sampler"]["noise_v_rms"])
        transfers = data["dc_transfer"]["codes"]
        pulses = data["pulse"]
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"measurement data lacks a field: {error}") from None
    if len(offsets) != 8 or len(transfers) != 8 or len(ctle_offsets) != 8:
        raise BudgetError("eight sampler offsets, eight CTLE offsets and eight DC transfers "
                          "are needed")
    rows = []
    for channel in CHANNELS:
        try:
            entry = pulses[f"channel_{channel}"]
            step = float(entry["step_s"])
            codes = entry["codes"]
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"pulse of channel_{channel} lacks a field: {error}") from None
        if len(codes) != 8:
            raise BudgetError(f"channel_{channel} needs eight codes")
        for code, pulse in enumerate(codes):
            # the CTLE's offset adds to the slicer input, so a sampler's threshold moves by it
            worst_offset = max(abs(v - ctle_offsets[code]) for v in offsets)
            result = eye(pulse, step, unit_interval, transfers[code])
            result.update(margins(result, worst_offset, noise, dither_uipp))
            rows.append({"channel": channel, "code": code, **result})
    return rows


def load(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise BudgetError(f"{path} does not hold a JSON object")
    return data


def table(rows):
    lines = ["| Channel | Code | Main cursor (mV) | ISI (mV) | Eye height (mV) | Eye width (UI) "
             "| Voltage margin (mV) | Timing margin (UI) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['channel']} | {row['code']} | {1e3 * row['main_v']:.1f} "
                     f"| {1e3 * row['others_v']:.1f} | {1e3 * row['height_v']:.1f} "
                     f"| {row['width_ui']:.3f} | {1e3 * row['voltage_margin_v']:.1f} "
                     f"| {row['timing_margin_ui']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measurements", help="measurement JSON of one corner")
    parser.add_argument("--dither-uipp", type=float, default=DITHER_UIPP,
                        help="bang-bang dither taken off the eye width")
    args = parser.parse_args(argv)
    print(f"reading {args.measurements}")
    print(table(budget(load(args.measurements), args.dither_uipp)))


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError) as error:
        print(f"link_budget.py: {error}", file=sys.stderr)
        sys.exit(1)

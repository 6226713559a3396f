"""Lane measurements"""

import numpy as np

from rxmeas.tx import PRBS7_PERIOD, UNIT_INTERVAL, prbs7


class MeasurementError(ValueError):
    pass


# PRBS check

def prbs_errors(received, minimum=PRBS7_PERIOD, pattern=None):
    """Errors, bits compared and cyclic offset of the best PRBS7 alignment.

    Received bit i is compared with pattern[(i + offset) % 127]. Polarity is
    never flipped, so an inverted stream scores about half its bits wrong.
    """
    pattern = np.array(prbs7(PRBS7_PERIOD) if pattern is None else pattern)
    bits = np.asarray(received)
    if bits.size == 0:
        raise MeasurementError("no received bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("received bits must be 0 or 1")
    if bits.size < minimum:
        raise MeasurementError(f"{bits.size} bits received, {minimum} requested")

    index = np.arange(bits.size)
    errors = [int(np.count_nonzero(bits != pattern[(index + offset) % pattern.size]))
              for offset in range(pattern.size)]
    offset = int(np.argmin(errors))
    return errors[offset], int(bits.size), offset


# windows and threshold crossings

def check_window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the waveform "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")


def crossings(time, signal, threshold, direction=1):
    """Interpolated times where the signal crosses the threshold upward (1) or downward (-1)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - threshold
    if direction > 0:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, signals, vdd):
    """Each digital signal sampled at the rising clock edges, as lists of 0/1."""
    instants = crossings(time, clock, vdd / 2)
    return {name: [int(value > vdd / 2) for value in np.interp(instants, time, signal)]
            for name, signal in signals.items()}


# eye at the slicer inputs

def nrz(bits, time, unit_interval):
    """Transmitted NRZ level (+1 or -1) at each time, bit k starting at k*UI."""
    index = np.floor(time / unit_interval).astype(int)
    levels = 2 * np.asarray(bits, dtype=float) - 1
    inside = (index >= 0) & (index < len(bits))
    return np.where(inside, levels[np.clip(index, 0, len(bits) - 1)], 0.0)


def channel_delay(time, differential, bits, unit_interval=UNIT_INTERVAL,
                  maximum=40e-9, step=None):
    """Delay from the sent NRZ to the waveform, at the peak of their cross-correlation."""
    step = step or unit_interval / 32
    grid = np.arange(time[0], time[-1], step)
    received = np.interp(grid, time, differential)
    received = received - received.mean()
    sent = nrz(bits, grid, unit_interval)
    size = 2 * grid.size
    correlation = np.fft.irfft(np.fft.rfft(received, size) * np.conj(np.fft.rfft(sent, size)),
                               size)
    lags = int(maximum / step)
    return step * int(np.argmax(correlation[:lags]))


def eye_openings(time, differential, bits, delay, first, count, unit_interval, phases):
    """Opening about 0 V at each phase, from half a UI before to half a UI after bit k.

    At each phase the opening is twice the distance from 0 V to the nearest
    trace, ones above and zeros below; a trace on the wrong side makes it negative.
    """
    bits = np.asarray(bits[first:first + count])
    starts = (first + np.arange(count)) * unit_interval + delay
    offsets = np.arange(-(phases // 2), phases + phases // 2) * unit_interval / phases
    samples = np.interp(starts[:, None] + offsets[None, :], time, differential)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("the window needs both ones and zeros")
    return 2 * np.minimum(ones.min(axis=0), -zeros.max(axis=0))


def longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def eye(time, differential, bits, first, count, unit_interval=UNIT_INTERVAL, phases=64,
        delay=None):
    """Eye height (mV) and width (UI) about 0 V, and the delay, over bits first .. first+count-1.

    Each bit is classified by its own sent value over two UI around its start
    plus the delay, so an eye that straddles the fold boundary stays in one piece.
    The delay is the correlation delay unless given.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if first < 0 or first + count > len(bits) or count < 2:
        raise MeasurementError(f"window of {count} bits from {first} is outside the sent bits")
    if delay is None:
        delay = channel_delay(time, differential, bits, unit_interval)
    check_window(time, (first - 0.5) * unit_interval + delay,
                 (first + count + 1.5) * unit_interval + delay)
    openings = eye_openings(time, differential, bits, delay, first, count,
                            unit_interval, phases)
    return {
        "height": 1e3 * max(openings.max(), 0.0),
        "width": min(longest_run(openings > 0), phases) / phases,
        "delay": delay,
    }


def fold_start(stretch, delay, count, unit_interval=UNIT_INTERVAL):
    """First sent bit of an eye fold of count bits whose traces lie inside the stretch.

    The stretch is a (start, stop) pair of times at the slicer, and each trace
    spans half a UI before its bit to one and a half after it.
    """
    start, stop = stretch
    if not stop > start:
        raise MeasurementError(f"stretch from {start:.4g} s to {stop:.4g} s is empty")
    first = int(np.ceil((start - delay) / unit_interval + 0.5 - 1e-9))
    end = (first + count + 1.5) * unit_interval + delay
    if end > stop:
        raise MeasurementError(f"a fold of {count} bits from bit {first} ends at "
                               f"{end * 1e9:.3f} ns, after the stretch ({stop * 1e9:.3f} ns)")
    return first


def data_margin(values, expected):
    """Least slicer voltage (mV) on the side of the sent bit, negative for a wrong decision."""
    values = np.asarray(values, dtype=float)
    expected = np.asarray(expected)
    if values.size == 0 or values.shape != expected.shape:
        raise MeasurementError(f"{values.size} slicer values against {expected.size} sent bits")
    if not np.all(np.isfinite(values)) or not np.all((expected == 0) | (expected == 1)):
        raise MeasurementError("slicer values must be finite and sent bits 0 or 1")
    return 1e3 * float(np.min(values * (2 * expected - 1)))


# supply, pins, clock, votes

def window_mean(time, signal, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (stop - start)


def energy_per_bit(time, supply_current, vdd, start, stop, bit_rate=1 / UNIT_INTERVAL):
    """Supply energy per bit in pJ."""
    # ngspice counts current entering the source's + terminal, so a delivering supply reads negative
    delivered = -window_mean(time, supply_current, start, stop)
    if delivered <= 0:
        raise MeasurementError(f"supply delivers {delivered:.4g} A, check the current's sign")
    return 1e12 * delivered * vdd / bit_rate


def mean_differential(time, positive, negative, start, stop):
    """Mean of v(positive) - v(negative) over the window, in mV."""
    return 1e3 * window_mean(time, np.asarray(positive) - np.asarray(negative), start, stop)


def ring_frequency(time, clock, vdd, start, stop):
    """Mean frequency from the interpolated rising and falling crossings inside the window.

    Rising and falling edges are spanned separately, so the duty cycle does not
    enter, and a window of just over two periods is enough.
    """
    check_window(np.asarray(time, dtype=float), start, stop)
    cycles = span = 0.0
    for direction in (1, -1):
        edges = crossings(time, clock, vdd / 2, direction)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 2:
            raise MeasurementError(f"{len(edges)} {'rising' if direction > 0 else 'falling'} "
                                   "edges in the window")
        cycles += len(edges) - 1
        span += edges[-1] - edges[0]
    return cycles / span


def ppm_error(frequency, target):
    return 1e6 * (frequency - target) / target


def high_time(time, signal, threshold, start, stop):
    """Time the signal spends above the threshold inside the window."""
    time = np.asarray(time, dtype=float)
    rising = crossings(time, signal, threshold, 1)
    falling = crossings(time, signal, threshold, -1)
    events = sorted([(t, 1) for t in rising] + [(t, -1) for t in falling])
    level = np.interp(start, time, signal) >= threshold
    total, since = 0.0, start
    for instant, kind in events:
        if instant <= start:
            continue
        if instant >= stop:
            break
        if level:
            total += instant - since
        level, since = kind > 0, instant
    if level:
        total += stop - since
    return total


def vote_balance(time, up, down, vdd, period, start, stop):
    """Up and down votes counted in ring periods, and (up - down)/(up + down)."""
    check_window(np.asarray(time, dtype=float), start, stop)
    up_votes = high_time(time, up, vdd / 2, start, stop) / period
    down_votes = high_time(time, down, vdd / 2, start, stop) / period
    total = up_votes + down_votes
    balance = (up_votes - down_votes) / total if total > 0 else 0.0
    return up_votes, down_votes, balance


# demux stream against the slicer waveform

def phase_instants(edges, phases=8):
    """The eight phase instants of every ring period between rising clock edges.

    Phase k of a period sits k/8 of the way from one rising edge to the next,
    in time order (data on even phases, edges on odd ones).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.diff(edges) > 0):
        raise MeasurementError(f"{edges.size} clock edges, at least two rising in time needed")
    fractions = np.arange(phases) / phases
    return edges[:-1, None] + fractions[None, :] * np.diff(edges)[:, None]


def slicer_periods(time, differential, clock, vdd, phases=8):
    """Slicer voltage at each of the eight phase instants of every ring period."""
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} rising clock edges")
    return edges[:-1], np.interp(phase_instants(edges, phases), time, differential)


# recovered phase

def sampling_phase(instants, delay, unit_interval=UNIT_INTERVAL):
    """Phase in UI of each sampling instant from the centre of its bit, unwrapped in order.

    Bit k is centred at (k + 1/2) UI plus the delay. The first phase lies in
    [-0.5, 0.5), and later ones continue it, so a slip reads as more than half a UI.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasurementError("sampling instants must be a finite, non-empty sequence")
    phase = (instants - delay) / unit_interval - 0.5
    phase = phase - np.floor(phase + 0.5)
    return unwrap_phase(phase)


def unwrap_phase(phase):
    """Phase in UI with steps of more than half a UI folded back by whole UI."""
    phase = np.asarray(phase, dtype=float)
    steps = np.diff(phase)
    steps = steps - np.round(steps)
    return np.concatenate([phase[:1], phase[0] + np.cumsum(steps)])


def phase_drift(phase, span=32):
    """Mean phase of the last span samples minus that of the first span, in UI."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < span or span < 1 or not np.all(np.isfinite(phase)):
        raise MeasurementError(f"{phase.size} phase samples, at least {span} needed")
    phase = unwrap_phase(phase)
    return float(phase[-span:].mean() - phase[:span].mean())


def bits_to_lock(phase, span, tolerance=0.1):
    """Samples before the phase stays within tolerance of the mean of its last span samples."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < span or span < 1 or not np.all(np.isfinite(phase)):
        raise MeasurementError(f"{phase.size} phase samples, at least {span} needed")
    phase = unwrap_phase(phase)
    outside = np.nonzero(np.abs(phase - phase[-span:].mean()) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == phase.size - 1:
        raise MeasurementError("the last phase sample lies outside the tolerance, no lock")
    return int(outside[-1] + 1)


def demux_periods(words):
    """Ring periods of sampler decisions from demux words, in time order.

    Each word holds dw0..dw7 and ew0..ew7 of two ring periods; a period reads
    d0 e0 d1 e1 d2 e2 d3 e3.
    """
    periods = []
    for word in words:
        for half in (0, 4):
            period = []
            for k in range(4):
                period += [word[f"dw{half + k}"], word[f"ew{half + k}"]]
            periods.append(period)
    periods = np.array(periods)
    if periods.size == 0 or not np.all((periods == 0) | (periods == 1)):
        raise MeasurementError("demux words must hold 0/1 bits")
    return periods


def edge_mismatches(received, slicer, margin):
    """Align received periods with slicer periods on data, then count edge mismatches.

    A data decision is judged where its slicer voltage lies beyond the margin.
    An edge decision is judged only between two equal data bits, where it does
    not hang on the exact sampling instant, and also only beyond the margin.
    Returns data mismatches, edge mismatches, edges compared and the shift in
    ring periods.
    """
    received = np.asarray(received)
    slicer = np.asarray(slicer)
    if received.ndim != 2 or slicer.ndim != 2 or received.shape[1] != slicer.shape[1]:
        raise MeasurementError("received and slicer periods differ in shape")
    count = received.shape[0]
    best = None
    for shift in range(slicer.shape[0] - count):
        window = slicer[shift:shift + count]
        wrong = (window > 0).astype(int) != received
        data = int(np.count_nonzero(wrong[:, 0::2] & (np.abs(window[:, 0::2]) > margin)))
        if best is None or data < best[0]:
            # each edge lies between its own data bit and the next, the last one in the next period
            bits = slicer[shift:shift + count + 1, 0::2] > 0
            following = np.concatenate([bits[:-1, 1:], bits[1:, :1]], axis=1)
            judged = (bits[:-1] == following) & (np.abs(window[:, 1::2]) > margin)
            edges = int(np.count_nonzero(wrong[:, 1::2] & judged))
            best = (data, edges, int(np.count_nonzero(judged)), shift)
    if best is None:
        raise MeasurementError("the slicer periods do not cover the received periods and one more")
    if best[2] == 0:
        raise MeasurementError("no edge was judged")
    return best

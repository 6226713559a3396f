#!/usr/bin/env python3
"""Model bench"""

import json
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeas import measure  # noqa: E402
from rxmeas.ngspice import BenchError, code_sources, ngspice, run_deck, spent  # noqa: E402
from rxmeas.tx import (COUPLING_CAPACITANCE, EDGE_20_80, PAD_CAPACITANCE,  # noqa: E402
                       SOURCE_RESISTANCE, SWING_PER_SIDE, UNIT_INTERVAL, edge_points,
                       prbs7, pwl_text)
from rxmeas.wrdata import read_wrdata  # noqa: E402

RING_TARGET = 1 / (4 * UNIT_INTERVAL)

# Quiet window of the ring table and of the lane's quiet run. The period
# still lengthens by about 400 ppm up to 30 ns after the start, so both
# measure from 20 ns to the end of the 50 quiet bits.
QUIET_BITS = 50
RING_WINDOW_START = 20e-9
RING_WINDOW_STOP = 31e-9
RING_STOP = QUIET_BITS * UNIT_INTERVAL
RING_STEP = 20e-12
VOTE_WINDOW = (8e-9, 16e-9)

CHANNELS = {"channel_14db": "channel", "channel_18db": "channel_18db",
            "channel_28db": "channel_28db", "channel_42db": "channel_42db"}
BOOST_CODES = range(8)
FINE_CODES = (0, 256, 511)
FINE_BITS = 9
# band search code of the logic, near the logarithmic centre of the fine DAC
SEARCH_FINE = 224
BANDS = range(16)

# pulse response grid: 160 ns at UI/32, which holds the 42 dB channel's delay and its tail
# but for a flat level that wraps to the start
PULSE_STEP = UNIT_INTERVAL / 32
PULSE_POINTS = 8192
# The .ac sweep stops at 12.8 GHz, half the grid's Nyquist frequency, because
# the front end passes less than 1e-18 of its 800 MHz gain above it.
PULSE_TOP = 12.8e9
PULSE_DATA = "pulse_c{code}.dat"
PULSE_LOW_DATA = "pulse_low_c{code}.dat"
PULSE_EMF = 2 * SWING_PER_SIDE
EDGE_DURATION = EDGE_20_80 / 0.6
LOW_FREQUENCY = 1e6

MEASUREMENT_FILE = "measurements.json"


class ModelBenchError(BenchError):
    pass


# ngspice runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_control(env, name, lines):
    """Run a deck that has its own .control section; return the log text."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    output, returncode, cpu = ngspice(deck, folder)
    log.write_text(output)
    check_log(name, output, returncode)
    print(f"{name}: done in {cpu:.0f} CPU s", flush=True)
    return output


def deck_head(env, title, header=None):
    return [
        title,
        f".include {header or env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'lane' / 'wires.spice'}",
        "vdd vdd 0 {vdd}",
    ]


def wire_loads(instance, nets):
    """Instance of lane_wires with the given ports connected and every other one grounded."""
    text = (ROOT / "lane" / "wires.spice").read_text()
    match = re.search(r"^\.subckt\s+lane_wires\s+(.*?)(?=^[^+])", text, re.S | re.M | re.I)
    if not match:
        raise ModelBenchError("lane/wires.spice holds no lane_wires subcircuit")
    ports = match.group(1).replace("+", " ").split()
    unknown = set(nets) - set(ports)
    if unknown:
        raise ModelBenchError(f"lane_wires has no port {' '.join(sorted(unknown))}")
    return f"{instance} " + " ".join(nets.get(port, "0") for port in ports) + " lane_wires"


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def alter_code(name, width, value, vdd):
    """Control lines that set a code written by code_sources."""
    return [f"alter v{name}{bit} dc = {vdd * level:g}"
            for bit, level in enumerate(bits_of(value, width))]


# front end: transmitter, channel, pads, termination, ctle, sampler loads

def front_end(tag, channel, emf, boost_prefix):
    """Front end of the lane from the transmitter EMF to the slicer inputs slp_TAG, sln_TAG.

    The eight samplers load the CTLE as in the ctle bench, four held in
    evaluate and four in reset.
    """
    t = tag
    lines = [
        f"rsourcep_{t} {emf[0]} padp_{t} {SOURCE_RESISTANCE:g}",
        f"rsourcen_{t} {emf[1]} padn_{t} {SOURCE_RESISTANCE:g}",
        f"cpadp_{t} padp_{t} 0 {PAD_CAPACITANCE:g}",
        f"cpadn_{t} padn_{t} 0 {PAD_CAPACITANCE:g}",
        f"ccouplep_{t} padp_{t} boardp_{t} {COUPLING_CAPACITANCE:g}",
        f"ccouplen_{t} padn_{t} boardn_{t} {COUPLING_CAPACITANCE:g}",
        f"xch_{t} boardp_{t} boardn_{t} rxp_{t} rxn_{t} {channel}",
    ]
    lines += receiver(t, f"rxp_{t}", f"rxn_{t}", boost_prefix)
    return lines


def receiver(t, pinp, pinn, boost_prefix, ctle="ctle"):
    """Pads, termination, bias, CTLE, sampler loads and wire loads behind the pins."""
    lines = [
        f"xpadp_{t} {pinp} inp_{t} vdd 0 rx_pad",
        f"xpadn_{t} {pinn} inn_{t} vdd 0 rx_pad",
        f"xterm_{t} inp_{t} inn_{t} vcm_{t} vdd 0 rx_term",
        f"ibias_{t} vdd ibias_{t} 50u",
        f"rbias_{t} vdd ibias_{t} 1meg",
        f"xbias_{t} ibias_{t} i_ctle1_{t} i_ctle2_{t} i_ring_{t} i_prop_{t} vdd 0 bias",
        f"xringdiode_{t} i_ring_{t} i_ring_{t} vdd vdd sg13_lv_pmos w=10u l=1u",
        f"xpropdiode_{t} i_prop_{t} i_prop_{t} vdd vdd sg13_lv_pmos w=10u l=1u",
    ]
    for bit in range(3):
        lines.append(f"rboost{bit}_{t} {boost_prefix}{bit} boost{bit}_{t} 100")
    lines.append(f"xctle_{t} inp_{t} inn_{t} slp_{t} sln_{t} boost0_{t} boost1_{t} boost2_{t} "
                 f"i_ctle1_{t} i_ctle2_{t} midp_{t} midn_{t} tail1p_{t} tail1n_{t} tail2p_{t} tail2n_{t} "
                 f"vdd 0 {ctle}")
    lines.append(wire_loads(f"xwire_{t}", {name: f"{name}_{t}" for name in
                                             ("inp", "inn", "slp", "sln")}))
    for k in range(8):
        clock = "clkhigh" if k % 2 == 0 else "clklow"
        lines += [
            f"xs{k}_{t} slp_{t} sln_{t} {clock} q{k}_{t} qb{k}_{t} vdd 0 sampler",
            f"xlq{k}_{t} q{k}_{t} 0 cparasitic c=8f",
            f"xlqb{k}_{t} qb{k}_{t} 0 cparasitic c=8f",
        ]
    return lines


def held_clocks():
    return [
        "vclkhigh clkhigh_src 0 {vdd}",
        "vclklow clklow_src 0 0",
        "rclkhigh clkhigh_src clkhigh 50",
        "rclklow clklow_src clklow 50",
    ]


def boost_sources(vdd, value=0):
    lines = []
    for bit, level in enumerate(bits_of(value, 3)):
        lines.append(f"vboost{bit} boostsrc{bit} 0 {vdd * level:g}")
    return lines


# pulse responses

def frequency_grid(step=PULSE_STEP, points=PULSE_POINTS, top=PULSE_TOP):
    """Spacing of the window's frequency bins and how many of them the .ac sweep takes."""
    spacing = 1 / (step * points)
    return spacing, min(points // 2, int(round(top / spacing)))


def transmitter_pulse_spectrum(frequency, amplitude=PULSE_EMF, unit_interval=UNIT_INTERVAL,
                               edge=EDGE_DURATION):
    """Spectrum of one UI of EMF with linear edges, starting to rise at t = 0."""
    frequency = np.asarray(frequency, dtype=float)
    return (amplitude * unit_interval * np.sinc(frequency * unit_interval)
            * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * (unit_interval + edge)))


def pulse_from_response(response, spacing, points, **pulse):
    """Time response to the transmitter pulse from H at k*spacing, k = 0 .. len-1.

    Bins above the measured ones are taken as zero, and the result is sampled
    at 1/(points*spacing), sample 0 at t = 0.
    """
    response = np.asarray(response, dtype=complex)
    if response.ndim != 1 or response.size < 2:
        raise ModelBenchError("frequency response needs at least two points")
    if not np.all(np.isfinite(response)):
        raise ModelBenchError("frequency response holds a value that is not finite")
    if response.size > points // 2 + 1:
        raise ModelBenchError(f"{response.size} frequency points for {points} time samples")
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    frequency = spacing * np.arange(response.size)
    spectrum[:response.size] = response * transmitter_pulse_spectrum(frequency, **pulse)
    step = 1 / (points * spacing)
    return np.fft.irfft(spectrum, n=points) / step


def response_vectors(channels):
    vectors = []
    for name in channels:
        vectors += [f"re_{name}", f"im_{name}"]
    return vectors


def measure_pulses(env, channels=tuple(CHANNELS)):
    """Slicer-input pulse response of the given channels at every boost code, from .ac."""
    vdd, folder = env["vdd"], env["folder"]
    spacing, count = frequency_grid()
    lines = deck_head(env, "front end response for the model")
    lines.append(f".include {ROOT / 'channel' / 'channel.spice'}")
    lines += ["vtxp emfp 0 dc 0 ac 0.5", "vtxn emfn 0 dc 0 ac -0.5"]
    lines += held_clocks() + boost_sources(vdd)
    for name in channels:
        lines += front_end(name, CHANNELS[name], ("emfp", "emfn"), "boostsrc")

    vectors = response_vectors(channels)
    lines += [f".save " + " ".join(f"v(slp_{name}) v(sln_{name})" for name in channels),
              ".control", "set wr_vecnames=0"]
    for code in BOOST_CODES:
        lines += alter_code("boost", 3, code, vdd)
        for sweep, data in ((f"ac lin {count} {spacing:g} {count * spacing:g}", PULSE_DATA),
                            (f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}", PULSE_LOW_DATA)):
            lines.append(sweep)
            for name in channels:
                lines += [f"let re_{name} = real(v(slp_{name}) - v(sln_{name}))",
                          f"let im_{name} = imag(v(slp_{name}) - v(sln_{name}))"]
            lines += [f"wrdata {folder / data.format(code=code)} " + " ".join(vectors),
                      "destroy all"]
        lines.append(f"echo pulse code {code} done")
    lines += [".endc", ".end"]
    run_control(env, "pulse", lines)

    pulses, gains = read_pulses(folder, channels)
    delays = channel_delays((ROOT / "channel" / "channel.spice").read_text(),
                            {name: CHANNELS[name] for name in channels})
    settling = check_settling(pulses, delays)
    report("pulse_tail_max_pct", 100 * settling["tail"])
    report("pulse_level_max_pct", 100 * settling["level"])
    report("pulse_lead_max_pct", 100 * settling["lead"])
    for name, edges in settling["edges"].items():
        report(f"pulse_edge_ns_{name.removeprefix('channel_')}", 1e9 * min(edges))
    return pulses, gains


def read_pulses(folder, channels=tuple(CHANNELS)):
    """Pulses and frequency responses of every channel and code from the .ac data files."""
    spacing, count = frequency_grid()
    vectors = response_vectors(channels)
    pulses = {name: {"step_s": PULSE_STEP, "codes": []} for name in channels}
    gains = {name: [] for name in channels}
    for code in BOOST_CODES:
        try:
            scale, values = read_wrdata(folder / PULSE_DATA.format(code=code), vectors,
                                        minimum_rows=count)
            low, level = read_wrdata(folder / PULSE_LOW_DATA.format(code=code), vectors,
                                     minimum_rows=1)
        except ValueError as error:
            raise ModelBenchError(f"pulse code {code}: {error}") from None
        expected = spacing * np.arange(1, count + 1)
        if scale.size != count or np.max(np.abs(scale - expected)) > 1e-6 * spacing * count:
            raise ModelBenchError(f"pulse code {code}: frequency grid differs from the request")
        if low.size != 1 or abs(low[0] - LOW_FREQUENCY) > 1e-6 * LOW_FREQUENCY:
            raise ModelBenchError(f"pulse code {code}: the low-frequency point is not "
                                  f"{LOW_FREQUENCY:g} Hz alone")
        for name in channels:
            response = values[f"re_{name}"] + 1j * values[f"im_{name}"]
            # The couplings' corner lies near 30 kHz, so the response's flat
            # low-frequency level stands in at DC. A zero there would spread
            # the pulse's area over the whole window as a false baseline.
            flat = complex(level[f"re_{name}"][0], level[f"im_{name}"][0])
            response = np.concatenate([[abs(flat) * np.sign(flat.real)], response])
            pulse = pulse_from_response(response, spacing, PULSE_POINTS)
            pulses[name]["codes"].append([float(value) for value in pulse])
            gains[name].append(response)
    return pulses, gains


# Settling of the pulse window, each against its own pulse's peak. At tt the
# 28 dB pulse wrapped in an 80 ns window read 0.16 to 0.19% over the last
# 10 ns and stepped by 1.0 to 1.9% ahead of the line's delay. In the 160 ns
# window every pulse reads below 0.004% and 0.19%.
PULSE_TAIL_SPAN = 10e-9  # the window's last 16 UI must be quiet
PULSE_TAIL_LIMIT = 2e-4  # largest |pulse| there, under a wrapped tail by a factor of 7
PULSE_EDGE_LEVEL = 0.1  # the leading edge is the last rise through 10% of the peak
PULSE_LEAD_LIMIT = 5e-3  # largest |step| ahead of the line's delay, half a wrapped tail's

def channel_delays(text, channels=CHANNELS):
    """Delay of the lossless line in each channel subcircuit, by the bench's channel name.

    The fitted ladder, the connectors and the front end only add to it, so
    no response can reach the slicer inputs earlier.
    """
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    delays = {}
    for channel, subckt in channels.items():
        placed = {words[-1].lower() for words in bodies.get(subckt.lower(), [])
                  if words[0][0].lower() == "x"}
        found = set()
        for line_name in placed:
            for words in bodies.get(line_name, []):
                values = [word[3:] for word in words if word.lower().startswith("td=")]
                if words[0][0].lower() == "t" and len(values) == 1:
                    try:
                        found.add(float(values[0]))
                    except ValueError:
                        raise ModelBenchError(f"line {line_name}: delay {values[0]!r} is not "
                                              "a plain number") from None
        if len(found) != 1:
            raise ModelBenchError(f"channel {subckt}: {len(found)} line delays found, one expected")
        delays[channel] = found.pop()
    return delays


def step_of(pulse, per_ui):
    """Step response on the pulse grid, the sum of the pulse at every whole UI before t."""
    pulse = np.asarray(pulse, dtype=float)
    rows = -(-pulse.size // per_ui)
    padded = np.zeros(rows * per_ui)
    padded[:pulse.size] = pulse
    return np.cumsum(padded.reshape(rows, per_ui), axis=0).ravel()[:pulse.size]


def pulse_settling(pulse, delay, step=PULSE_STEP, unit_interval=UNIT_INTERVAL):
    """Tail over the window's last PULSE_TAIL_SPAN, flat level and step ahead of the channel's
    delay, each over the peak, and the time of the leading edge."""
    pulse = np.asarray(pulse, dtype=float)
    per_ui = round(unit_interval / step)
    tail_points = int(round(PULSE_TAIL_SPAN / step))
    if pulse.ndim != 1 or pulse.size < 2 * tail_points or not np.all(np.isfinite(pulse)):
        raise ModelBenchError(f"a pulse of {pulse.size} samples is too short or not finite")
    quiet = (pulse.size - tail_points) * step
    if not unit_interval <= delay < quiet:
        raise ModelBenchError(f"a channel delay of {delay * 1e9:.3f} ns leaves nothing to judge "
                              f"in a window whose quiet end starts at {quiet * 1e9:.1f} ns")
    peak_index = int(np.argmax(pulse))
    peak = pulse[peak_index]
    if peak <= 0 or peak < np.max(np.abs(pulse)):
        raise ModelBenchError("the pulse does not peak positive")

    # walk back from the peak to the last sample under the edge level
    edge = peak_index
    while edge > 0 and pulse[edge] >= PULSE_EDGE_LEVEL * peak:
        edge -= 1

    # A tail longer than the window wraps to t = 0 as a nearly flat level of
    # either sign. It is judged a sample at a time like the tail, and only
    # what departs from it counts as a step ahead of the arrival. The median
    # leaves a precursor over less than half of that stretch out of the level.
    ahead = int(np.ceil(delay / step - 1e-9))
    level = float(np.median(pulse[:ahead]))
    lead = step_of(pulse[:ahead] - level, per_ui)
    return {"tail": float(np.max(np.abs(pulse[-tail_points:])) / peak),
            "level": level / peak,
            "lead": float(np.max(np.abs(lead)) / peak),
            "edge_s": edge * step}


def check_settling(pulses, delays, code_count=len(BOOST_CODES)):
    """Judge the settling of every channel and code; the worst tail, level and lead, and the
    edges.

    Every failure is listed in one error, and no worst figure is given
    unless every pulse of every channel in delays was judged.
    """
    missing = [name for name in delays if name not in pulses]
    if missing:
        raise ModelBenchError(f"pulse settling: no pulses of {' '.join(missing)}")
    failures, tails, levels, leads, edges = [], [], [], [], {}
    for name, delay in delays.items():
        entry = pulses[name]
        if len(entry["codes"]) != code_count:
            raise ModelBenchError(f"pulse settling: {name} holds {len(entry['codes'])} codes, "
                                  f"{code_count} expected")
        edges[name] = []
        for code, pulse in enumerate(entry["codes"]):
            settling = pulse_settling(pulse, delay, entry["step_s"])
            tails.append(settling["tail"])
            levels.append(abs(settling["level"]))
            leads.append(settling["lead"])
            edges[name].append(settling["edge_s"])
            where = f"{name} code {code}"
            if settling["tail"] > PULSE_TAIL_LIMIT:
                failures.append(f"{where} has not died out, {100 * settling['tail']:.3f}% of its "
                                f"peak in the last {PULSE_TAIL_SPAN * 1e9:g} ns")
            if abs(settling["level"]) > PULSE_TAIL_LIMIT:
                failures.append(f"{where} steps by a flat {100 * settling['level']:+.4f}% of its "
                                f"peak a sample before the channel's delay of "
                                f"{delay * 1e9:.2f} ns")
            if settling["lead"] > PULSE_LEAD_LIMIT:
                failures.append(f"{where} steps by {100 * settling['lead']:.3f}% of its peak "
                                f"before the channel's delay of {delay * 1e9:.2f} ns")
            if settling["edge_s"] < delay:
                failures.append(f"{where} rises at {settling['edge_s'] * 1e9:.2f} ns, ahead of "
                                f"the channel's delay of {delay * 1e9:.2f} ns")
    if failures:
        raise ModelBenchError("pulse window: " + "; ".join(failures))
    return {"tail": max(tails), "level": max(levels), "lead": max(leads), "edges": edges}


def linear_eye(pulse, per_ui):
    """Worst-case eye height of a linear channel, at its best sampling phase.

    Twice the main cursor less the magnitudes of every other cursor, which
    is the opening left by the worst bit pattern. Below zero it is shut.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * per_ui or not np.all(np.isfinite(pulse)):
        raise ModelBenchError("a linear eye needs a finite pulse of at least two UI")
    best = None
    for phase in range(per_ui):
        cursors = pulse[phase::per_ui]
        main = int(np.argmax(cursors))
        opening = 2 * (cursors[main] - (np.sum(np.abs(cursors)) - abs(cursors[main])))
        best = opening if best is None else max(best, opening)
    return float(best)


def reach_eyes(name, entry):
    """Linear worst-case eye of one channel at the top code, and its best code and eye."""
    per_ui = round(UNIT_INTERVAL / entry["step_s"])
    eyes = [linear_eye(pulse, per_ui) for pulse in entry["codes"]]
    if len(eyes) != len(BOOST_CODES):
        raise ModelBenchError(f"channel {name}: {len(eyes)} codes for a linear eye")
    best = int(np.argmax(eyes))
    top = BOOST_CODES[-1]
    return [(f"linear_eye_mv_{name}_c{top}", 1e3 * eyes[top]),
            (f"linear_eye_best_mv_{name}", 1e3 * eyes[best]),
            (f"linear_eye_best_code_{name}", best)]


# ctle dc transfer

def measure_dc_transfer(env, span=1.2, step=0.01):
    """CTLE output differential against G0 times its input, from a DC sweep of the EMF."""
    vdd = env["vdd"]
    lines = deck_head(env, "ctle dc transfer for the model")
    lines += [
        "vcommon common 0 dc 0",
        "vdiff emfp common dc 0",
        # the negative side mirrors the swept side about the common mode
        "ediff emfn common emfp common -1",
        f"rsourcep emfp inp_pins {SOURCE_RESISTANCE:g}",
        f"rsourcen emfn inn_pins {SOURCE_RESISTANCE:g}",
    ]
    lines += held_clocks() + boost_sources(vdd)
    lines += receiver("dc", "inp_pins", "inn_pins", "boostsrc")
    data = env["folder"] / "dc_c{code}.dat"
    lines += [".save v(inp_dc) v(inn_dc) v(slp_dc) v(sln_dc) v(vcm_dc)",
              ".control", "set wr_vecnames=0"]
    # hold the source common mode at the termination's own level
    lines += ["alter rsourcep 1e12", "alter rsourcen 1e12",
              "op", "let common_level = v(vcm_dc)", 'set common = "$&common_level"',
              "let output_level = (v(slp_dc) + v(sln_dc))/2",
              "echo dc output common mode $&output_level",
              "destroy all", "alter vcommon dc = $common", "echo dc common mode $common",
              f"alter rsourcep {SOURCE_RESISTANCE:g}", f"alter rsourcen {SOURCE_RESISTANCE:g}"]
    for code in BOOST_CODES:
        lines += alter_code("boost", 3, code, vdd)
        lines += [f"dc vdiff {-span:g} {span:g} {step:g}",
                  "let vin = v(inp_dc) - v(inn_dc)",
                  "let vout = v(slp_dc) - v(sln_dc)",
                  f"wrdata {str(data).format(code=code)} vin vout",
                  f"echo dc code {code} done", "destroy all"]
    lines += [".endc", ".end"]
    log = run_control(env, "dc_transfer", lines)
    match = re.search(r"^dc output common mode (\S+)", log, re.M)
    if not match:
        raise ModelBenchError("dc transfer: no output common mode in the log")

    codes = []
    points = int(round(2 * span / step)) + 1
    for code in BOOST_CODES:
        _, values = read_wrdata(str(data).format(code=code), ["vin", "vout"], minimum_rows=points)
        codes.append(dc_curve(values["vin"], values["vout"]))
    return {"codes": codes}, float(match.group(1))


def linear_swing(pulses):
    """Largest linear slicer voltage any bit pattern can reach, over channels and codes."""
    largest = 0.0
    for entry in pulses.values():
        per_ui = int(round(UNIT_INTERVAL / entry["step_s"]))
        for pulse in entry["codes"]:
            pulse = np.abs(np.asarray(pulse))
            largest = max(largest, max(pulse[phase::per_ui].sum() for phase in range(per_ui)))
    return float(largest)


def transfer_reach(dc):
    """Linear prediction that the DC transfer covers on both sides at every code."""
    return float(min(min(-curve["linear_v"][0], curve["linear_v"][-1]) for curve in dc["codes"]))


def dc_curve(vin, vout, small=0.012):
    """Linear prediction G0*vin and the output, with G0 fitted where |vin| < small."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 5:
        raise ModelBenchError("dc transfer needs at least five points of input and output")
    if not np.all(np.diff(vin) > 0):
        raise ModelBenchError("dc transfer input is not monotonic")
    near = np.abs(vin) < small
    if np.count_nonzero(near) < 3:
        raise ModelBenchError("dc transfer has fewer than three points about zero")
    gain, offset = np.polyfit(vin[near], vout[near], 1)
    if gain <= 0:
        raise ModelBenchError(f"dc transfer gain {gain:.4g} is not positive")
    output = vout - offset
    if not np.all(np.diff(output) > 0):
        raise ModelBenchError("dc transfer output is not monotonic")
    return {"linear_v": [float(v) for v in gain * vin], "output_v": [float(v) for v in output],
            "gain": float(gain)}


# sampler noise and decision time

NOISE_START = 1e6
NOISE_STOP = 25e9
NOISE_CODE = 3


def measure_noise(env):
    """Differential noise at the slicer inputs, integrated from 1 MHz to 25 GHz.

    It holds the channel, termination, pad and CTLE noise with the eight
    sampler loads. The sampler's own noise can't be read this way, because
    at clk high its latch rests resolved and its pair passes about 1% of the
    input to its drains, so no static operating point stands for integration.
    """
    vdd = env["vdd"]
    lines = deck_head(env, "slicer noise for the model")
    lines.append(f".include {ROOT / 'channel' / 'channel.spice'}")
    lines += ["vtxp emfp 0 dc 0 ac 0.5", "vtxn emfn 0 dc 0 ac -0.5"]
    lines += held_clocks() + boost_sources(vdd, NOISE_CODE)
    lines += front_end("nz", "channel", ("emfp", "emfn"), "boostsrc")
    data = env["folder"] / "noise_density.dat"
    lines += [
        ".control", "set wr_vecnames=0",
        f"noise v(slp_nz,sln_nz) vtxp dec 20 {NOISE_START:g} {1.1 * NOISE_STOP:g}",
        "setplot noise2", "let total = onoise_total", 'set total = "$&total"',
        "setplot noise1", "let density = onoise_spectrum",
        f"wrdata {data} density",
        "echo noise total $total",
        ".endc", ".end",
    ]
    log = run_control(env, "noise", lines)
    frequency, values = read_wrdata(data, ["density"], minimum_rows=50)
    if frequency[0] > 1.01 * NOISE_START or frequency[-1] < 0.99 * NOISE_STOP:
        raise ModelBenchError("noise: the sweep does not cover the band")
    total = integrated_noise(frequency, values["density"])
    match = re.search(r"noise total (\S+)", log)
    if not match or abs(float(match.group(1)) - total) > 0.05 * total:
        raise ModelBenchError("noise: integrated slicer noise disagrees with ngspice's own total")
    return total


def integrated_noise(frequency, density):
    """RMS of a noise density in V/sqrt(Hz) over its frequency points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise ModelBenchError("noise density needs rising frequency points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelBenchError("noise density is negative or not finite")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


# clock part of the lane: ring, clock buffers, bias, pd and every clock load

PHASES = range(8)
SAMPLER_PHASE = {"d0": 0, "e0": 1, "d1": 2, "e1": 3, "d2": 4, "e2": 5, "d3": 6, "e3": 7}
# sampler outputs in the order of the demux's ports
DEMUX_INPUTS = " ".join(f"{kind}{k}" for kind in "de" for k in range(4))
# demux flops clocked by each phase: first rank, gathering ranks and the divider
DEMUX_FLOPS = {0: 2, 1: 1, 2: 5, 3: 1, 4: 1, 5: 1, 6: 5, 7: 1}


def flop_gates(name, clock, count):
    """Clock gates of count flops: 1.2 um of PMOS and 0.9 um of NMOS each."""
    return [f"x{name}n g{name} {clock} 0 0 sg13_lv_nmos w=0.9u l=0.13u m={count}",
            f"x{name}p g{name} {clock} vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={count}"]


def sampler_gates(name, clock):
    """Clock gates of one sampler: its 3 um tail switch and four 0.6 um precharge devices."""
    return [f"x{name}n g{name} {clock} 0 0 sg13_lv_nmos w=3u l=0.13u",
            f"x{name}p g{name} {clock} vdd vdd sg13_lv_pmos w=0.6u l=0.13u m=4"]


def clock_part(vdd, codes, pd_enable, votes=None, with_pd=False, samplers=True, tag=""):
    """One clock part of the lane with static codes; every net and source name starts with tag.

    With with_pd the pd is placed with its first-rank inputs held through
    100 ohm (votes None for quiet inputs, "late" or "early" for every leg
    voting that way). Without it, its flops' clock gates stand in, and
    without samplers their clock gates stand in too.
    """
    t = tag
    lines = [f"i{t}bias vdd {t}ibias 50u", f"r{t}bias vdd {t}ibias 1meg",
             f"x{t}bias {t}ibias {t}i_ctle1 {t}i_ctle2 {t}i_ring {t}i_prop vdd 0 bias",
             # the CTLE tails stand in as diodes of their mirror size
             f"x{t}ctle1diode {t}i_ctle1 {t}i_ctle1 0 0 sg13_lv_nmos w=16u l=4u ng=4",
             f"x{t}ctle2diode {t}i_ctle2 {t}i_ctle2 0 0 sg13_lv_nmos w=16u l=4u ng=4"]
    lines += code_sources(f"{t}band", 4, codes["band"], vdd)
    lines += code_sources(f"{t}fine", FINE_BITS, codes["fine"], vdd)
    lines += [f"v{t}pd_en {t}pd_en_drv 0 {vdd * pd_enable:g}",
              f"r{t}pd_en {t}pd_en_drv {t}pd_en 100"]
    band = " ".join(f"{t}band{k}" for k in range(4))
    fine = " ".join(f"{t}fine{k}" for k in range(FINE_BITS))
    phases = " ".join(f"{t}r{k}" for k in PHASES)
    lines.append(f"x{t}ring {phases} {band} {fine} {t}ctl {t}i_ring vdd 0 ring")
    for k in range(4):
        lines.append(f"x{t}buf{k} {t}r{k} {t}r{k + 4} {t}ck{k} {t}ck{k + 4} vdd 0 clkbuf")

    # pd on static first-rank levels, or the gates of its flops alone
    levels = first_rank_levels(votes)
    if with_pd:
        for name, level in levels.items():
            lines += [f"v{t}{name} {t}{name}_drv 0 {vdd * level:g}",
                      f"r{t}{name} {t}{name}_drv {t}{name} 100"]
        clocks = " ".join(f"{t}ck{k}" for k in PHASES)
        inputs = " ".join(f"{t}{name}" for name in levels)
        lines.append(f"x{t}pd {inputs} {clocks} {t}pd_en {t}i_prop {t}ctl vdd 0 pd")
    else:
        lines.append(f"x{t}propdiode {t}i_prop {t}i_prop vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=10")
        for phase in (0, 2, 4, 6):
            lines += flop_gates(f"{t}pd{phase}", f"{t}ck{phase}", 2)

    # samplers on their phases, data held at a decided CTLE output level
    if samplers:
        lines += [f"v{t}data_p {t}data_p_src 0 0.9", f"v{t}data_n {t}data_n_src 0 0.85",
                  f"r{t}data_p {t}data_p_src {t}data_p 200",
                  f"r{t}data_n {t}data_n_src {t}data_n 200"]
        for name, phase in SAMPLER_PHASE.items():
            lines.append(f"x{t}s{name} {t}data_p {t}data_n {t}ck{phase} {t}{name} {t}{name}b "
                         "vdd 0 sampler")
    else:
        for name, phase in SAMPLER_PHASE.items():
            lines += sampler_gates(f"{t}s{name}", f"{t}ck{phase}")

    # demux flops as clock gate loads
    for phase, count in DEMUX_FLOPS.items():
        lines += flop_gates(f"{t}dmx{phase}", f"{t}ck{phase}", count)

    nets = [f"r{k}" for k in PHASES] + [f"ck{k}" for k in PHASES] + list(SAMPLER_PHASE) + ["ctl"]
    if with_pd:
        nets += list(levels)
    lines.append(wire_loads(f"x{t}wire", {name: f"{t}{name}" for name in nets}))
    return lines


def first_rank_levels(votes):
    """First-rank data and edge levels that give every leg the same vote.

    A late vote needs ew_k equal to dw_(k+1) and unequal to dw_k, so data
    bits alternate 1 0 1 0 and each edge bit copies the following data bit.
    Quiet inputs hold every bit high, so no leg sees a transition.
    """
    data = [1, 0, 1, 0]
    if votes is None:
        data = edges = [1, 1, 1, 1]
    elif votes == "late":
        edges = [data[(k + 1) % 4] for k in range(4)]
    elif votes == "early":
        edges = list(data)
    else:
        raise ModelBenchError(f"unknown vote pattern {votes!r}")
    levels = {f"rd{k}": data[k] for k in range(4)}
    levels.update({f"re{k}": edges[k] for k in range(4)})
    return levels


# ring table

def ring_points_deck(env, name, points, pd_enable=0, votes=None, with_pd=False):
    """Deck that runs each (band, fine) point from its own operating point and writes its ck0."""
    vdd = env["vdd"]
    first = points[0]
    lines = deck_head(env, "ring points on the clock part of the lane")
    # The samplers' clock gates stand in for the samplers, which cost 60% of
    # each point and move the ring by about 50 ppm, less than the whole-lane
    # correction already carries.
    lines += clock_part(vdd, {"band": first[0], "fine": first[1]}, pd_enable, votes, with_pd,
                        samplers=False)
    # same node shunt as the lane's runs, which moves the ring by about 100 ppm
    lines += [".options rshunt=1e12", ".save v(ck0)", ".control", "set wr_vecnames=0"]
    files = []
    for band, fine in points:
        data = env["folder"] / f"{name}_b{band}_f{fine}.dat"
        files.append(data)
        lines += alter_code("band", 4, band, vdd) + alter_code("fine", FINE_BITS, fine, vdd)
        lines += [f"tran {RING_STEP:g} {RING_STOP:g}",
                  f"wrdata {data} v(ck0)",
                  f"echo ring point band {band} fine {fine} done", "destroy all"]
    lines += [".endc", ".end"]
    return lines, files


def ring_point_frequency(env, data):
    time, values = read_wrdata(data, ["ck0"], minimum_rows=100)
    return measure.ring_frequency(time, values["ck0"], env["vdd"], RING_WINDOW_START,
                                  RING_WINDOW_STOP)


def run_parallel(env, decks):
    """Run (name, lines) decks side by side in the bench's slots; return their logs in order."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run_control, env, name, lines) for name, lines in decks]
        return [future.result() for future in futures]


def check_log(name, text, returncode):
    failure = [line for line in text.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()
               or "no such vector" in line.lower() or "timestep too small" in line.lower()]
    if returncode != 0 or failure:
        raise ModelBenchError(f"{name}: ngspice failed: {' | '.join(failure[:5]) or returncode}")


RING_DECKS = 8
# The fine curve's shape, each fine code's frequency over that of the middle code, was
# the same in every band to within 0.08 % on the 8-bit DAC (all 48 points at tt,
# model-bench.md), so the ends of the fine range are measured at four bands only.
MID_FINE = FINE_CODES[1]
SHAPE_BANDS = (0, 5, 10, 15)


def ring_points():
    """(band, fine) points of the table: every band at mid-scale, and the ends of the fine
    range at the shape bands."""
    points = [(band, MID_FINE) for band in BANDS]
    points += [(band, fine) for band in SHAPE_BANDS for fine in FINE_CODES if fine != MID_FINE]
    return points


def ring_table_decks(env):
    """Decks of the ring table, each a share of the points, and the data file of every point."""
    points = ring_points()
    decks, files = [], []
    for index in range(RING_DECKS):
        share = points[index::RING_DECKS]
        lines, names = ring_points_deck(env, f"ring{index}", share)
        decks.append((f"ring_table{index}", lines))
        files += list(zip(share, names))
    return decks, files


def table_from_points(measured):
    """Frequency at every band and the fine codes FINE_CODES from the measured points.

    A band's mid-scale point is its own; its fine ends are that point times
    the shape (end over mid-scale) interpolated in the band between the
    shape bands, or the band's own shape where it is one of them.
    """
    missing = set(ring_points()) - set(measured)
    if missing:
        raise ModelBenchError(f"ring table: {len(missing)} points missing, "
                              f"first {sorted(missing)[0]}")
    for point, frequency in measured.items():
        if not np.isfinite(frequency) or frequency <= 0:
            raise ModelBenchError(f"ring table: point {point} reads {frequency}")
    table = []
    for band in BANDS:
        middle = measured[band, MID_FINE]
        row = []
        for fine in FINE_CODES:
            if fine == MID_FINE:
                row.append(middle)
                continue
            shape = [measured[b, fine] / measured[b, MID_FINE] for b in SHAPE_BANDS]
            row.append(middle * float(np.interp(band, SHAPE_BANDS, shape)))
        table.append(row)
    return table


def ring_table_from(env, files):
    """Ring table at every band and the fine codes FINE_CODES from the points' data files."""
    return table_from_points({point: ring_point_frequency(env, data) for point, data in files})


def table_frequency(table, band, fine, fine_codes=FINE_CODES):
    """Frequency at a band and fine code, linear between the measured fine codes."""
    if not 0 <= band < len(table):
        raise ModelBenchError(f"band {band} is outside the table")
    row = np.asarray(table[band], dtype=float)
    if row.size != len(fine_codes) or not np.all(np.isfinite(row)) or np.any(row <= 0):
        raise ModelBenchError(f"band {band} of the ring table is damaged")
    if not fine_codes[0] <= fine <= fine_codes[-1]:
        raise ModelBenchError(f"fine code {fine} is outside {fine_codes[0]} to {fine_codes[-1]}")
    return float(np.interp(fine, fine_codes, row))


def locking_code(table, target=RING_TARGET):
    """Band and fine code the logic would settle on: the band whose interpolated code for the
    target lies nearest the search code."""
    best = None
    for band, row in enumerate(table):
        fine_grid = np.arange(FINE_CODES[0], FINE_CODES[-1] + 1)
        frequency = np.array([table_frequency(table, band, fine) for fine in fine_grid])
        fine = int(fine_grid[np.argmin(np.abs(frequency - target))])
        if abs(frequency[fine - FINE_CODES[0]] - target) > 0.005 * target:
            continue
        if best is None or abs(fine - SEARCH_FINE) < abs(best[1] - SEARCH_FINE):
            best = (band, fine)
    if best is None:
        raise ModelBenchError(f"no band of the ring table reaches {target / 1e6:.1f} MHz")
    return best


# vote step and demux timing on the clock part with the pd and the demux

def vote_deck(env, codes, votes):
    """Clock part with the real pd (pd_en high, static first-rank levels) and the real demux.

    The demux hangs on the samplers, whose data input toggles slowly so
    that dw and ew change, and its own first-rank outputs go to wire loads
    only.
    """
    vdd = env["vdd"]
    lines = deck_head(env, f"vote step, all {votes}")
    part = clock_part(vdd, codes, 1, votes, with_pd=True)
    # Take out the demux gate stand-ins and the held sampler data.
    part = [line for line in part if not line.startswith(("xdmx", "vdata_p", "vdata_n"))]
    lines += part
    # Toggle the slicer data every 6.3 ns, unrelated to the ring period.
    lines.append("vdata_p data_p_src 0 pulse(0.85 0.9 1n 80p 80p 6.2n 12.6n)")
    lines.append("vdata_n data_n_src 0 pulse(0.9 0.85 1n 80p 80p 6.2n 12.6n)")
    outputs = [f"dw{k}" for k in range(8)] + [f"ew{k}" for k in range(8)]
    first = " ".join(f"dmx_{name}" for name in first_rank_levels(None))
    clocks = " ".join(f"ck{k}" for k in PHASES)
    samplers = DEMUX_INPUTS
    lines.append(f"xdmx {samplers} {clocks} {first} {' '.join(outputs)} ck200 vdd 0 demux")
    for name in first_rank_levels(None):
        lines.append(f"xcdmx_{name} dmx_{name} 0 cparasitic c=9f")
    # logic input flops as loads, as in the lane bench
    for name in outputs + ["ck200"]:
        lines += [f"xln{name} {name}_q {name} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                  f"xlp{name} {name}_q {name} vdd vdd sg13_lv_pmos w=1u l=0.13u",
                  f"xlw{name} {name} 0 cparasitic c=20f"]
    return lines, outputs


def vote_decks(env, codes):
    """The two vote decks, every leg late and every leg early, and the demux outputs."""
    decks, outputs = [], None
    for votes in ("late", "early"):
        lines, outputs = vote_deck(env, codes, votes)
        signals = ["v(ck0)", "v(ck200)", "v(xpd.up0)", "v(xpd.dn0)"] + [f"v({n})" for n in outputs]
        data = env["folder"] / f"vote_{votes}.dat"
        lines += [".options rshunt=1e12", ".save " + " ".join(signals), ".control",
                  "set wr_vecnames=0", f"tran {RING_STEP:g} {VOTE_WINDOW[1]:g}",
                  f"wrdata {data} " + " ".join(signals), ".endc", ".end"]
        decks.append((f"vote_{votes}", lines))
    return decks, outputs


def vote_step_from(env, outputs):
    """Ring frequency step of one vote, and the demux's ck200 and launch delays, from the runs.

    Both runs start alike, so the slow settling after the start cancels in
    their difference and a window of 8 to 16 ns is enough.
    """
    vdd = env["vdd"]
    names = ["ck0", "ck200", "up0", "dn0"] + outputs
    frequency, timing = {}, None
    for votes in ("late", "early"):
        time, values = read_wrdata(env["folder"] / f"vote_{votes}.dat", names, minimum_rows=100)
        measure.check_window(time, *VOTE_WINDOW)
        window = (time >= VOTE_WINDOW[0]) & (time <= VOTE_WINDOW[1])
        up, down = values["up0"][window].mean() / vdd, values["dn0"][window].mean() / vdd
        expected = (1, 0) if votes == "late" else (0, 1)
        if round(up) != expected[0] or round(down) != expected[1]:
            raise ModelBenchError(f"vote step: leg 0 reads up {up:.2f}, down {down:.2f} "
                                  f"of vdd with every leg voting {votes}")
        frequency[votes] = measure.ring_frequency(time, values["ck0"], vdd, *VOTE_WINDOW)
        if timing is None:
            timing = demux_delays(time, values, outputs, vdd)
    # four legs each vote for the whole window, late against early
    step = (frequency["late"] - frequency["early"]) / 8
    return step, frequency, timing


def demux_delays(time, values, outputs, vdd, start=5e-9):
    """Mean ph0-to-ck200 delay and the longest ck200-fall-to-output delay."""
    for name in ["ck0", "ck200"] + list(outputs):
        if np.shape(values[name]) != np.shape(time) or not np.all(np.isfinite(values[name])):
            raise ModelBenchError(f"demux timing: {name} is not a finite waveform "
                                  "on the time axis")
    ck0 = measure.crossings(time, values["ck0"], vdd / 2, 1)
    ck200 = np.concatenate([measure.crossings(time, values["ck200"], vdd / 2, 1),
                            measure.crossings(time, values["ck200"], vdd / 2, -1)])
    ck0, ck200 = ck0[ck0 > start], np.sort(ck200[ck200 > start])
    if ck0.size < 2 or ck200.size < 2:
        raise ModelBenchError("demux timing: too few clock edges")
    delays = []
    for edge in ck200:
        before = ck0[ck0 <= edge]
        if before.size:
            delays.append(edge - before[-1])
    falls = measure.crossings(time, values["ck200"], vdd / 2, -1)
    falls = falls[falls > start]
    launches = []
    for name in outputs:
        for direction in (1, -1):
            for edge in measure.crossings(time, values[name], vdd / 2, direction):
                before = falls[falls <= edge]
                if edge > start and before.size:
                    launches.append(edge - before[-1])
    if not delays or len(launches) < 4:
        raise ModelBenchError(f"demux timing: {len(launches)} launches seen")
    return {"ck200_delay_s": float(np.mean(delays)), "launch_delay_s": float(np.max(launches)),
            "launches": len(launches)}


# sampler decision time

DECISION_INPUT = 0.02


def measure_decision_time(env, common_mode):
    """Clock to settled output of one sampler for +-20 mV that alternates every clock cycle."""
    vdd = env["vdd"]
    period = 1 / RING_TARGET
    half = DECISION_INPUT / 2
    lines = deck_head(env, "sampler decision time for the model")
    lines += [
        f"vck ck_src 0 pulse(0 {vdd:g} 1.2n 50p 50p {period / 2 - 50e-12:g} {period:g})",
        "xci1 ck_mid ck_src 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xci2 ck_mid ck_src vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xco1 clk ck_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=2",
        "xco2 clk ck_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
        # the inputs change while the sampler resets, 0.6 ns before each rising clock
        f"vinp inp_src 0 pulse({common_mode - half:g} {common_mode + half:g} "
        f"{0.6e-9 + period:g} 80p 80p {period - 80e-12:g} {2 * period:g})",
        f"vinn inn_src 0 pulse({common_mode + half:g} {common_mode - half:g} "
        f"{0.6e-9 + period:g} 80p 80p {period - 80e-12:g} {2 * period:g})",
        "rsp inp_src inp 250", "rsn inn_src inn 250",
        "xdut inp inn clk q qb vdd 0 sampler",
        "xlq1 ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xlq2 ql q vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xlb1 qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xlb2 qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xwq q 0 cparasitic c=5f", "xwqb qb 0 cparasitic c=5f",
    ]
    stop = 1.2e-9 + 8 * period
    time, values = run_deck(env, "decision", lines, {"clk": "v(clk)", "q": "v(q)"}, stop, 5e-12)
    return decision_time(time, values["clk"], values["q"], vdd, start=1.2e-9 + 2 * period)


def decision_time(time, clock, output, vdd, start):
    """Longest delay from a rising clock to the output's 90% (rise) or 10% (fall) after start."""
    for name, wave in (("clock", clock), ("output", output)):
        if np.shape(wave) != np.shape(time) or not np.all(np.isfinite(wave)):
            raise ModelBenchError(f"decision time: the {name} is not a finite waveform "
                                  "on the time axis")
    edges = measure.crossings(time, clock, vdd / 2, 1)
    edges = edges[edges >= start]
    rises = measure.crossings(time, output, 0.9 * vdd, 1)
    falls = measure.crossings(time, output, 0.1 * vdd, -1)
    delays = []
    for k, edge in enumerate(edges[:-1]):
        following = np.concatenate([rises[(rises > edge) & (rises < edges[k + 1])],
                                    falls[(falls > edge) & (falls < edges[k + 1])]])
        if following.size != 1:
            raise ModelBenchError(f"decision time: the clock edge at {edge * 1e9:.3f} ns "
                                  f"gives {following.size} output transitions")
        delays.append(following[0] - edge)
    if len(delays) < 2:
        raise ModelBenchError("decision time: fewer than two decisions")
    return float(max(delays))


# transient check of the pulse responses

CHECK_BITS = 40
CHECK_CODE = 3
CHECK_SMALL = 0.125


def superpose(pulse, levels, step, unit_interval=UNIT_INTERVAL):
    """Sum of a_k * p(t - k*UI) on the pulse grid, for levels a_k from t = 0."""
    per_ui = unit_interval / step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ModelBenchError("the pulse step must divide the unit interval")
    per_ui = int(round(per_ui))
    pulse = np.asarray(pulse, dtype=float)
    total = np.zeros(pulse.size)
    for k, level in enumerate(levels):
        shift = k * per_ui
        if shift >= pulse.size:
            break
        total[shift:] += level * pulse[:pulse.size - shift]
    return total


def transfer(curve, linear):
    """CTLE output for a linear prediction, held at the end values beyond the curve."""
    return np.interp(linear, curve["linear_v"], curve["output_v"])


def check_pulse(env, pulses, dc, channel="channel_14db", name="pulse_check"):
    """Transient of one channel's front end at one code against the pulse superposition.

    A small copy (1/8 of the swing) checks the linear response alone; the
    full swing checks it followed by the DC transfer, as the model uses it.
    """
    vdd = env["vdd"]
    bits = prbs7(CHECK_BITS)
    points = edge_points(bits)
    lines = deck_head(env, "front end transient against the pulse response")
    lines.append(f".include {ROOT / 'channel' / 'channel.spice'}")
    lines += held_clocks() + boost_sources(vdd, CHECK_CODE)
    for tag, scale in (("full", 1.0), ("small", CHECK_SMALL)):
        lines += [f"vemfp_{tag} emfp_{tag} 0 pwl(", pwl_text(points, scale) + ")",
                  f"vemfn_{tag} emfn_{tag} 0 pwl(", pwl_text(points, -scale) + ")"]
        lines += front_end(tag, CHANNELS[channel], (f"emfp_{tag}", f"emfn_{tag}"), "boostsrc")
    signals = {f"{side}_{tag}": f"v({side}_{tag})" for side in ("slp", "sln")
               for tag in ("full", "small")}
    pulse = np.asarray(pulses[channel]["codes"][CHECK_CODE])
    arrival = PULSE_STEP * np.argmax(pulse > 0.1 * pulse.max())
    stop = arrival + (CHECK_BITS + 2) * UNIT_INTERVAL
    time, values = run_deck(env, name, lines, signals, stop, PULSE_STEP)

    # Skip the first three bits, because the transmitter's first edge leaves
    # 0 V in half the edge time, which a pulse superposition can't follow.
    delay = arrival + 3 * UNIT_INTERVAL
    stop = arrival + CHECK_BITS * UNIT_INTERVAL
    # the transmitter holds its last level after the pattern
    levels = [1.0 if bit else -1.0 for bit in bits]
    levels += [levels[-1]] * 8
    grid = np.arange(len(pulse)) * PULSE_STEP
    inside = (grid >= delay) & (grid <= stop)
    linear = superpose(pulse, levels, PULSE_STEP)[inside]
    small = np.interp(grid[inside], time, values["slp_small"] - values["sln_small"]) / CHECK_SMALL
    full = np.interp(grid[inside], time, values["slp_full"] - values["sln_full"])
    modelled = transfer(dc["codes"][CHECK_CODE], linear)
    peak = np.max(np.abs(modelled))

    # sampling instants at the pulse's own peak phase
    per_ui = round(UNIT_INTERVAL / PULSE_STEP)
    centres = np.arange((np.argmax(pulse) - np.argmax(inside)) % per_ui, linear.size, per_ui)
    return {
        "small_max_pct": 100 * float(np.max(np.abs(small - linear)) / np.max(np.abs(linear))),
        "full_max_pct": 100 * float(np.max(np.abs(full - modelled)) / peak),
        "full_rms_pct": 100 * float(np.sqrt(np.mean((full - modelled) ** 2)) / peak),
        "full_centre_mv": 1e3 * float(np.max(np.abs(full - modelled)[centres])),
    }


# mismatch runs

# Fixed seeds of the kit's mismatch draws, the same at every corner
SAMPLER_SEED = 7
CTLE_SEED = 11
# corner libraries whose sections have a _mismatch twin; the diode library has none
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                      "cornerHBT.lib")


def mismatch_header(text, seed):
    """The corner header with every library swapped to its mismatch section and the seed set.

    A library that is missing, already a mismatch section or lacks the
    twin section in the kit fails, so no run goes on without mismatch.
    """
    lines, swapped = [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library, section = pathlib.Path(words[1]).name, words[2]
            if library in MISMATCH_LIBRARIES:
                if section.lower().endswith(("_mismatch", "_stat")):
                    raise ModelBenchError(f"mismatch header: {library} already loads {section}")
                twin = f"{section}_mismatch"
                path = pathlib.Path(words[1])
                try:
                    sections = re.findall(r"^\.lib\s+(\S+)", path.read_text(), re.M | re.I)
                except OSError:
                    raise ModelBenchError(f"mismatch header: cannot read {path}") from None
                if twin.lower() not in (name.lower() for name in sections):
                    raise ModelBenchError(f"mismatch header: {library} has no section {twin}")
                line = f"{words[0]} {words[1]} {twin}"
                swapped.append(library)
        elif words and words[0].lower() in (".option", ".options"):
            kept = [word for word in words[1:] if not word.lower().startswith("seed=")]
            line = " ".join([words[0]] + kept) if kept else ""
        lines.append(line)
    missing = [name for name in MISMATCH_LIBRARIES if swapped.count(name) != 1]
    if missing:
        raise ModelBenchError(f"mismatch header: {' '.join(missing)} not loaded exactly once "
                              "in the corner header")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def write_mismatch_header(env, seed):
    path = env["folder"] / f"header_mismatch_seed{seed}.spice"
    path.write_text(mismatch_header(pathlib.Path(env["header"]).read_text(), seed))
    return path


# sampler offsets

OFFSET_SPAN = 0.04  # bisection range of each offset, +-40 mV
OFFSET_STEPS = 9  # 156 uV resolution
OFFSET_PERIOD = 1 / RING_TARGET
OFFSET_STOP = 2.4 * OFFSET_PERIOD  # every sampler's second rising clock lies inside the run
OFFSET_SPREAD_MIN = 0.3e-3  # eight equal offsets mean the mismatch never reached the samplers


def sampler_offset_deck(env, common_mode, seed, samplers=8, span=OFFSET_SPAN,
                        steps=OFFSET_STEPS):
    """Bisection of each sampler's input-referred offset, all samplers in one deck.

    The samplers sit behind 250 ohm at the CTLE's output common mode, each
    on its own input, clocked by the lane's clock buffers from two
    sinusoidal ring phases, with the lane's wire, flop and clock loads.
    Only sources are altered between the runs, so every run keeps the draw.
    """
    vdd = env["vdd"]
    header = write_mismatch_header(env, seed)
    lines = deck_head(env, f"sampler offsets, mismatch seed {seed}", header)
    swing = 0.7 * vdd
    for k in range(4):
        lines += [f"vring{k} r{k} 0 sin({swing / 2:g} {swing / 2:g} {RING_TARGET:g} 0 0 0)",
                  f"vring{k + 4} r{k + 4} 0 sin({swing / 2:g} {swing / 2:g} {RING_TARGET:g} "
                  "0 0 180)",
                  f"xbuf{k} r{k} r{k + 4} ck{k} ck{k + 4} vdd 0 clkbuf"]
    for phase, count in DEMUX_FLOPS.items():
        lines += flop_gates(f"dmx{phase}", f"ck{phase}", count)
    for phase in (0, 2, 4, 6):
        lines += flop_gates(f"pd{phase}", f"ck{phase}", 2)
    names = list(SAMPLER_PHASE)[:samplers]
    for name in names:
        phase = SAMPLER_PHASE[name]
        lines += [f"vp_{name} inp_{name}_src 0 {common_mode:g}",
                  f"vn_{name} inn_{name}_src 0 {common_mode:g}",
                  f"rp_{name} inp_{name}_src inp_{name} 250",
                  f"rn_{name} inn_{name}_src inn_{name} 250",
                  f"xs_{name} inp_{name} inn_{name} ck{phase} {name} {name}b vdd 0 sampler",
                  # first-rank flop input of the demux
                  f"xld_{name}n ld_{name} {name} 0 0 sg13_lv_nmos w=0.3u l=0.13u",
                  f"xld_{name}p ld_{name} {name} vdd vdd sg13_lv_pmos w=0.6u l=0.13u"]
    nets = [f"r{k}" for k in PHASES] + [f"ck{k}" for k in PHASES] + names
    lines.append(wire_loads("xwire", {name: name for name in nets}))

    lines += [".save " + " ".join(f"v({name}) v(ck{SAMPLER_PHASE[name]})" for name in names),
              ".control", "setplot const"]
    for name in names:
        lines += [f"let lo_{name} = {-span:g}", f"let hi_{name} = {span:g}"]
    lines += ["let step = 0", f"while step < {steps}"]
    for name in names:
        lines += [f"  let mid_{name} = (lo_{name} + hi_{name})/2",
                  f"  alter vp_{name} dc = {common_mode:g} + mid_{name}/2",
                  f"  alter vn_{name} dc = {common_mode:g} - mid_{name}/2"]
    lines.append(f"  tran 10p {OFFSET_STOP:g}")
    for name in names:
        phase = SAMPLER_PHASE[name]
        # the output at the second rising clock holds the first decision of the run
        lines += [f"  let q_{name} = -1",
                  f"  meas tran q_{name} find v({name}) when v(ck{phase})={vdd / 2:g} rise=2",
                  f"  if q_{name} > {0.9 * vdd:g}",
                  f"    let const.hi_{name} = const.mid_{name}",
                  "  else",
                  f"    if q_{name} < {0.1 * vdd:g} & q_{name} > -0.5",
                  f"      let const.lo_{name} = const.mid_{name}",
                  "    else",
                  f"      echo sampler offset: undecided {name} at $&const.mid_{name}",
                  "    end",
                  "  end"]
    lines += ["  setplot const", "  destroy all", "  let step = step + 1", "end"]
    for name in names:
        lines += [f"let offset_{name} = (lo_{name} + hi_{name})/2",
                  f"echo sampler offset {name} $&offset_{name} $&lo_{name} $&hi_{name}"]
    lines += [".endc", ".end"]
    return lines


def sampler_offsets_from(log, samplers=8, span=OFFSET_SPAN):
    """Offsets in phase order from the deck's log; an undecided step, a missing sampler or an
    offset at the edge of the range fails."""
    if "sampler offset: undecided" in log:
        raise ModelBenchError("sampler offsets: a sampler gave no clear decision in a step")
    found = {}
    for name, offset, low, high in re.findall(
            r"^sampler offset (\w+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        if name in found:
            raise ModelBenchError(f"sampler offsets: {name} reported twice")
        try:
            found[name] = (float(offset), float(low), float(high))
        except ValueError:
            raise ModelBenchError(f"sampler offsets: unparsed line for {name}") from None
    names = list(SAMPLER_PHASE)[:samplers]
    missing = [name for name in names if name not in found]
    if missing or len(found) != len(names):
        raise ModelBenchError(f"sampler offsets: {len(found)} samplers read, "
                              f"missing {' '.join(missing) or 'none'}")
    offsets = []
    for name in names:
        offset, low, high = found[name]
        if not low <= offset <= high or high - low > 2 * span / 2 ** 5:
            raise ModelBenchError(f"sampler offsets: {name} did not converge")
        if abs(high - span) < 1e-7 or abs(low + span) < 1e-7:
            raise ModelBenchError(f"sampler offsets: {name} lies at the edge of +-{span * 1e3:g} mV")
        offsets.append(offset)
    return offsets


def offsets_differ(offsets, minimum=OFFSET_SPREAD_MIN):
    """Fail when the samplers' offsets barely differ, which means no mismatch was drawn."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or np.ptp(offsets) < minimum:
        raise ModelBenchError(f"sampler offsets span {np.ptp(offsets) * 1e3:.3f} mV, so the "
                              "samplers drew no mismatch")
    return float(np.ptp(offsets))


def measure_sampler_offsets(env, common_mode, seed=SAMPLER_SEED, name="sampler_offsets"):
    """Input-referred offsets of the eight samplers, phase 0 first, at one mismatch seed."""
    log = run_control(env, name, sampler_offset_deck(env, common_mode, seed))
    offsets = sampler_offsets_from(log)
    offsets_differ(offsets)
    return offsets


# ctle offset on the per-finger extraction

CTLE_FINGERS = "ctle_fingers"


def ctle_offset_deck(env, seed=CTLE_SEED):
    """Operating point and 1 MHz gain at every code of the per-finger CTLE, with the kit's
    mismatch at one seed.

    The pins are coupled through 100 nF, so the output at the operating
    point is the CTLE's own offset at the slicer inputs.
    """
    vdd = env["vdd"]
    header = write_mismatch_header(env, seed)
    lines = deck_head(env, f"ctle offset on the per-finger extraction, mismatch seed {seed}",
                      header)
    lines += ["vtxp txp 0 dc 0 ac 0.5", "vtxn txn 0 dc 0 ac -0.5",
              f"rtxp txp boardp {SOURCE_RESISTANCE:g}", f"rtxn txn boardn {SOURCE_RESISTANCE:g}",
              f"cboardp boardp pinp {COUPLING_CAPACITANCE:g}",
              f"cboardn boardn pinn {COUPLING_CAPACITANCE:g}"]
    lines += held_clocks() + boost_sources(vdd)
    lines += receiver("os", "pinp", "pinn", "boostsrc", ctle=CTLE_FINGERS)
    lines += [".save v(inp_os) v(inn_os) v(slp_os) v(sln_os)", ".control"]
    for code in BOOST_CODES:
        lines += alter_code("boost", 3, code, vdd)
        lines += ["op", "let output = v(slp_os) - v(sln_os)", 'set output = "$&output"',
                  "destroy all",
                  f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
                  "let gain = real((v(slp_os) - v(sln_os))/(v(inp_os) - v(inn_os)))",
                  f"echo ctle offset code {code} output $output gain $&gain", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def ctle_offsets_from(log, codes=BOOST_CODES):
    """Output offset, gain and pin-referred offset of every code from the deck's log."""
    found = {}
    for code, output, gain in re.findall(
            r"^ctle offset code (\d+) output (\S+) gain (\S+)\s*$", log, re.M):
        try:
            found[int(code)] = (float(output), float(gain))
        except ValueError:
            raise ModelBenchError(f"ctle offset: unparsed line of code {code}") from None
    if sorted(found) != list(codes):
        raise ModelBenchError(f"ctle offset: codes {sorted(found)} read, {list(codes)} expected")
    result = {"output_v": [], "gain": [], "input_v": []}
    for code in codes:
        output, gain = found[code]
        if not np.isfinite(output) or abs(output) > 0.5:
            raise ModelBenchError(f"ctle offset: code {code} rests at {output:g} V")
        if not np.isfinite(gain) or gain < 0.1:
            raise ModelBenchError(f"ctle offset: code {code} has a gain of {gain:g} at "
                                  f"{LOW_FREQUENCY:g} Hz")
        result["output_v"].append(output)
        result["gain"].append(gain)
        result["input_v"].append(output / gain)
    return result


def measure_ctle_offset(env, seed=CTLE_SEED):
    text = pathlib.Path(env["netlist"]).read_text()
    if not re.search(rf"^\.subckt\s+{CTLE_FINGERS}\s", text, re.M | re.I):
        raise ModelBenchError(f"ctle offset: the netlist holds no {CTLE_FINGERS} subcircuit "
                              "(layout/merge_fingers.py writes it)")
    return ctle_offsets_from(run_control(env, "ctle_offset", ctle_offset_deck(env, seed)))


# latencies from a transient

# The ring starts from its operating point in about 4 ns (its first ck0 edge at 3.6 ns
# at tt and -40 C), and the samplers and the demux follow it. A dw word holds samples
# from 24 phases before its launch, so the slicer data falls at 15 ns, after at least
# one whole word of samples taken on the running ring; at 10 ns the word before the
# fall still held a bit from the start at tt and -40 C. The run ends a word and a
# launch after the word that takes the fall.
LATENCY_STEP = 15e-9
LATENCY_START = 5e-9
LATENCY_STOP = 25e-9
LATENCY_EDGE = 80e-12


# The flops' loop through the pd stalls the operating point behind a shunt of 1 Tohm:
# at ff it fails, and at ss and -40 C its transient start runs on without end.
LATENCY_SHUNT = "1e10"


def latency_deck(env, codes, shunt=LATENCY_SHUNT):
    """Clock part with the samplers, the demux and the pd wired as in the lane, and one fall
    of the slicer data."""
    vdd = env["vdd"]
    lines = deck_head(env, "latencies of the vote and the demux")
    part = clock_part(vdd, codes, 1, None, with_pd=True)
    # the demux's first rank drives the pd, as in the lane
    levels = first_rank_levels(None)
    drivers = tuple(f"{prefix}{name}" for name in levels for prefix in ("v", "r"))
    part = [line for line in part
            if not line.startswith(("xdmx", "vdata_p", "vdata_n")) and line.split()[0] not in drivers]
    lines += part
    fall = LATENCY_STEP + LATENCY_EDGE
    lines += [f"vdata_p data_p_src 0 pwl(0 0.9 {LATENCY_STEP:g} 0.9 {fall:g} 0.85)",
              f"vdata_n data_n_src 0 pwl(0 0.85 {LATENCY_STEP:g} 0.85 {fall:g} 0.9)"]
    outputs = [f"dw{k}" for k in range(8)] + [f"ew{k}" for k in range(8)]
    first = " ".join(levels)
    clocks = " ".join(f"ck{k}" for k in PHASES)
    samplers = DEMUX_INPUTS
    lines.append(f"xdmx {samplers} {clocks} {first} {' '.join(outputs)} ck200 vdd 0 demux")
    for name in outputs + ["ck200"]:
        lines += [f"xln{name} {name}_q {name} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                  f"xlp{name} {name}_q {name} vdd vdd sg13_lv_pmos w=1u l=0.13u",
                  f"xlw{name} {name} 0 cparasitic c=20f"]
    signals = ([f"v(ck{k})" for k in PHASES] + [f"v({name})" for name in SAMPLER_PHASE]
               + ["v(ck200)"] + [f"v(dw{k})" for k in range(8)]
               + [f"v(xpd.{kind}{k})" for kind in ("up", "dn") for k in range(4)])
    data = env["folder"] / "latency.dat"
    lines += [f".options rshunt={shunt}", ".save " + " ".join(signals), ".control",
              "set wr_vecnames=0", f"tran {RING_STEP:g} {LATENCY_STOP:g}",
              f"wrdata {data} " + " ".join(signals), ".endc", ".end"]
    names = [signal[2:-1].replace("xpd.", "") for signal in signals]
    return lines, data, names


def phase_events(time, values, vdd, start):
    """Rising edges of ck0 to ck7 after start, numbered so that an event's number is its
    phase modulo 8, as the model counts them; fails unless the phases follow in ring order."""
    edges = []
    for phase in PHASES:
        for edge in measure.crossings(time, values[f"ck{phase}"], vdd / 2, 1):
            if edge > start:
                edges.append((float(edge), phase))
    edges.sort()
    if len(edges) < 16:
        raise ModelBenchError(f"latency: {len(edges)} clock phase edges after "
                              f"{start * 1e9:.2f} ns")
    phases = [phase for _, phase in edges]
    if any((b - a) % 8 != 1 for a, b in zip(phases, phases[1:])):
        raise ModelBenchError("latency: the clock phases do not follow in ring order")
    times = np.array([edge for edge, _ in edges])
    numbers = phases[0] + np.arange(len(edges))
    return times, numbers


def level_at(time, wave, at, vdd):
    """Logic level of a wave at a time, failing on a level between the rails' 10% bands."""
    value = float(np.interp(at, time, wave))
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise ModelBenchError(f"latency: a level of {value:.3f} V at {at * 1e9:.3f} ns")


def latencies_from(time, values, vdd, step=LATENCY_STEP, start=LATENCY_START):
    """Vote and demux latencies in ring phases, as the model counts them, from one fall of the
    slicer data.

    Each sampler's decision is read four phases after its clock, where the
    first rank takes it. The first sampler that decides the new level makes
    one vote: late on its own leg when it is an edge sampler, early on the
    leg before when it is a data sampler. The vote latency runs from that
    leg's edge sample to the last phase edge before the vote flop's output
    crosses half the supply. The dw word launched by a ck200 fall holds
    sixteen phases of data samples, dw0 the oldest, so the first word that
    changes and its first changed bit give the phases from the dw0 sample to
    the ck200 fall, taken at the ph0 edge before that fall.
    """
    for name, wave in values.items():
        if np.shape(wave) != np.shape(time) or not np.all(np.isfinite(wave)):
            raise ModelBenchError(f"latency: {name} is not a finite waveform on the time axis")
    times, numbers = phase_events(time, values, vdd, start)
    spacing = float(np.median(np.diff(times)))
    by_phase = {name: phase for name, phase in SAMPLER_PHASE.items()}
    names = {phase: name for name, phase in by_phase.items()}

    # decisions of every sampler event, before and after the fall
    decisions = []
    for edge, number in zip(times, numbers):
        read = edge + 4 * spacing
        if read >= time[-1]:
            break
        decisions.append((int(number), level_at(time, values[names[number % 8]], read, vdd)))
    old = [level for number, level in decisions if times[numbers == number][0] < step]
    if not old or any(level != 1 for level in old):
        raise ModelBenchError("latency: the samplers did not all decide 1 before the fall")
    changed = [number for number, level in decisions if level == 0]
    if not changed:
        raise ModelBenchError("latency: no sampler decided the new level")
    first = changed[0]
    if any(level != 0 for number, level in decisions if number > first):
        raise ModelBenchError("latency: a sampler went back to the old level after the fall")

    # vote: late on the edge sampler's own leg, or early on the leg before a data sampler
    if first % 2:
        edge_event, leg, kind = first, (first % 8) // 2, "up"
    else:
        edge_event, leg, kind = first - 1, ((first % 8) // 2 - 1) % 4, "dn"
    edge_time = times[numbers == edge_event]
    if edge_time.size != 1:
        raise ModelBenchError("latency: the voting edge sample lies before the analysed edges")
    votes = {f"{k}{n}": measure.crossings(time, values[f"{k}{n}"], vdd / 2, 1)
             for k in ("up", "dn") for n in range(4)}
    seen = {name: rises[rises > edge_time[0]] for name, rises in votes.items()}
    fired = [name for name, rises in seen.items() if rises.size]
    if fired != [f"{kind}{leg}"]:
        raise ModelBenchError(f"latency: votes {fired or 'none'} after the fall, "
                              f"{kind}{leg} alone expected")
    vote_time = seen[f"{kind}{leg}"][0]
    vote_event = int(numbers[times <= vote_time][-1])

    # demux: first word that changes, and its first changed bit
    falls = measure.crossings(time, values["ck200"], vdd / 2, -1)
    sample = first if first % 2 == 0 else first + 1
    words = []
    for fall in falls[falls > times[numbers == sample][0]]:
        after = fall + 0.5 * spacing * 8
        if after >= time[-1]:
            break
        launched = [k for k in range(8)
                    if level_at(time, values[f"dw{k}"], after, vdd) == 0]
        words.append((fall, launched))
        if launched:
            break
    if not words or not words[-1][1]:
        raise ModelBenchError("latency: no dw bit took the new level before the run's end")
    fall, launched = words[-1]

    # the word before must hold the old level throughout, or its bits were taken
    # before the samplers settled and the first change can't be placed
    earlier = falls[falls < fall - 0.5 * spacing]
    if not earlier.size or earlier[-1] + 4 * spacing <= start:
        raise ModelBenchError("latency: no whole word of the old level before the fall")
    held = [level_at(time, values[f"dw{k}"], earlier[-1] + 4 * spacing, vdd) for k in range(8)]
    if held != [1] * 8:
        raise ModelBenchError(f"latency: the word before the fall reads {held}, all 1 expected")
    bit = launched[0]
    if launched != list(range(bit, 8)):
        raise ModelBenchError(f"latency: dw bits {launched} changed in the first word, a run "
                              "from the first changed bit to dw7 expected")
    launch_event = int(numbers[(times <= fall) & (numbers % 8 == 0)][-1])
    return {"vote": vote_event - edge_event, "demux": launch_event + 2 * bit - sample,
            "vote_delay_s": float(vote_time - times[numbers == vote_event][0]),
            "first_sample": int(first), "leg": f"{kind}{leg}", "bit": bit}


def measure_latencies(env, codes):
    lines, data, names = latency_deck(env, codes)
    run_control(env, "latency", lines)
    time, values = read_wrdata(data, names, minimum_rows=100)
    return latencies_from(time, values, env["vdd"])


# sampler noise bound from its devices

BOLTZMANN = 1.380649e-23
NOISE_GAMMA = 1.0  # channel noise factor, above the long-channel 2/3 to bound a short device


def noise_bound_deck(env, common_mode):
    """Integration state of one sampler: clock high, inputs at the common mode, and its
    integrating nodes held at the supply, where evaluation starts."""
    lines = deck_head(env, "sampler integration noise bound")
    lines += [f"vinp inp 0 {common_mode:g}", f"vinn inn 0 {common_mode:g}",
              "vclk clk 0 {vdd}",
              "xdut inp inn clk q qb vdd 0 sampler",
              "vdm xdut.dm 0 dc {vdd} ac 1", "vdp xdut.dp 0 {vdd}",
              ".control", "op",
              "let current = -i(vdm) - i(vdp)",
              "let gm = @n.xdut.xm1.nsg13_lv_nmos[gm]",
              "let threshold = @n.xdut.xm3.nsg13_lv_nmos[vth]",
              "echo noise bound current $&current gm $&gm threshold $&threshold",
              f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
              f"let capacitance = -imag(i(vdm))/(2*pi*{LOW_FREQUENCY:g})",
              "echo noise bound capacitance $&capacitance",
              ".endc", ".end"]
    return lines


def noise_bound(current, gm, threshold, capacitance, temp):
    """Input-referred rms noise of a StrongARM's integration, and its integration time.

    The pair integrates its current difference on the dm and dp nodes until
    they have fallen by the latch devices' threshold, T = C Vth / (I/2). Its
    channel noise then gives 4 k T gamma / (gm T) at the input and the two
    nodes' reset noise 2 k T C / (gm T)^2.
    """
    for name, value in (("current", current), ("gm", gm), ("threshold", threshold),
                        ("capacitance", capacitance)):
        if not np.isfinite(value) or value <= 0:
            raise ModelBenchError(f"noise bound: the {name} is {value!r}")
    kelvin = temp + 273.15
    integration = capacitance * threshold / (current / 2)
    variance = (4 * BOLTZMANN * kelvin * NOISE_GAMMA / (gm * integration)
                + 2 * BOLTZMANN * kelvin * capacitance / (gm * integration) ** 2)
    return float(np.sqrt(variance)), float(integration)


def measure_noise_bound(env, common_mode):
    log = run_control(env, "noise_bound", noise_bound_deck(env, common_mode))
    found = re.search(r"^noise bound current (\S+) gm (\S+) threshold (\S+)\s*$", log, re.M)
    capacitance = re.search(r"^noise bound capacitance (\S+)\s*$", log, re.M)
    if not found or not capacitance:
        raise ModelBenchError("noise bound: the operating point or the capacitance is missing "
                              "from the log")
    try:
        current, gm, threshold = (float(value) for value in found.groups())
        capacitance = float(capacitance.group(1))
    except ValueError:
        raise ModelBenchError("noise bound: unparsed figures in the log") from None
    bound, integration = noise_bound(current, gm, threshold, capacitance, env["temp"])
    return {"bound_v_rms": bound, "integration_s": integration, "current_a": current,
            "gm_s": gm, "threshold_v": threshold, "capacitance_f": capacitance}


# latencies from the netlists' clocking

# measurement file

# supply pushing of the ring, from the plain deck that the ring_supply bench runs
SUPPLY_DECK = ROOT / "benches" / "ring_supply.sp"
PUSHING_MHZ = (0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20, 40)
PUSHING_FIGURE = "supply_pushing_pct_per_v"


def supply_deck_lines(env, deck=None):
    """The pushing deck with the corner's header and the bench's netlists under its title."""
    deck = pathlib.Path(deck or SUPPLY_DECK)
    if not deck.is_file():
        raise ModelBenchError(f"{deck.relative_to(ROOT) if deck.is_relative_to(ROOT) else deck} "
                              "is missing, so the model's supply pushing can't be measured")
    title, _, body = deck.read_text().partition("\n")
    if not title.strip() or not body.strip():
        raise ModelBenchError(f"{deck} holds no title line and body")
    return [title, f".include {env['header']}", f".include {env['netlist']}", body]


def pushing_from(text, frequencies_mhz=PUSHING_MHZ):
    """Pushing table (Hz, %/V) and the deck's figure from its log.

    Every line that begins with the word pushing must read `pushing F_MHZ PCT`
    at one of the deck's frequencies, once each, and the figure line must be there.
    """
    found, figure = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == PUSHING_FIGURE:
            if len(fields) != 3 or fields[1] != "=":
                raise ModelBenchError(f"ring_supply: garbled figure line {line.strip()!r}")
            figure = fields[2]
            continue
        if not fields or fields[0] != "pushing":
            continue
        if len(fields) != 3:
            raise ModelBenchError(f"ring_supply: garbled pushing line {line.strip()!r}")
        try:
            frequency, pushing = float(fields[1]), float(fields[2])
        except ValueError:
            raise ModelBenchError(f"ring_supply: garbled pushing line {line.strip()!r}") from None
        if not (np.isfinite(frequency) and np.isfinite(pushing)):
            raise ModelBenchError(f"ring_supply: pushing line {line.strip()!r} is not finite")
        matches = [f for f in frequencies_mhz if abs(frequency - f) <= 1e-6 * f]
        if not matches:
            raise ModelBenchError(f"ring_supply: pushing at {fields[1]} MHz is not a point of "
                                  "the deck")
        if matches[0] in found:
            raise ModelBenchError(f"ring_supply: pushing at {fields[1]} MHz printed twice")
        found[matches[0]] = pushing
    missing = [f for f in frequencies_mhz if f not in found]
    if missing:
        raise ModelBenchError(f"ring_supply: {len(missing)} of {len(frequencies_mhz)} pushing "
                              f"points missing, first at {missing[0]:g} MHz")
    if figure is None:
        raise ModelBenchError(f"ring_supply: no {PUSHING_FIGURE} line")
    try:
        figure = float(figure)
    except ValueError:
        raise ModelBenchError(f"ring_supply: {PUSHING_FIGURE} = {figure!r} is not a number") from None
    return {"frequency_hz": [1e6 * f for f in frequencies_mhz],
            "pct_per_v": [found[f] for f in frequencies_mhz], "figure": figure}


def measure_pushing(env, lines):
    """Supply pushing of the ring against frequency, from its deck in the bench's folder."""
    return pushing_from(run_control(env, "ring_supply", lines))


RING_JITTER = 1e-12
JITTER_SOURCE = ("stated, not simulated: ngspice transients carry no device noise, so no run "
                 "gives the ring's period jitter, which is taken as 1 ps rms; the bench "
                 "transmitter's edges are ideal, so its random jitter is 0")


def block_sources(env, front, vote, band, fine, sources):
    """Where each figure of the measurement file comes from, as the parameter file states it."""
    corner = f"{env['corner']}, {env['vdd']:g} V, {env['temp']:g} C"
    bench = "model bench" if sources else "lane bench"
    origins = {
        "pulse": (f"{bench} .ac run of the front end per code (transmitter, channel, pads, "
                  f"termination, extracted CTLE with fingers merged, eight sampler loads) at "
                  f"{corner}, pulse by FFT"),
        "dc_transfer": f"{bench} DC sweep of the front end per code at {corner}",
        "decision": f"{bench} transient of one sampler at {corner}, +-20 mV input",
        "vote_step": (f"{bench} transients of the clock part with the pd, every leg late "
                      f"against every leg early, band {band} fine {fine}, at {corner}"),
        "demux": (f"{bench} transients of the clock part with the demux, band {band} fine "
                  f"{fine}, at {corner}"),
        "pushing": (f"{bench} AC run of benches/ring_supply.sp at {corner}: the ring's "
                    f"frequency per volt of its supply against the supply's frequency"),
    }
    noise = (f"{bench} .noise run: differential noise at the slicer inputs, 14 dB channel, "
             f"boost code {NOISE_CODE}, integrated from 1 MHz to 25 GHz")
    latency = vote["latencies"]
    origins["latency"] = (
        f"{bench} transient of the clock part with the samplers, demux and pd wired as in the "
        f"lane, band {band} fine {fine}, at {corner}: one fall of the slicer data, its first new "
        f"sample (phase {latency['first_sample'] % 8}) to the {latency['leg']} vote flop and to "
        f"dw{latency['bit']}")
    if not sources:
        origins.update({
            "noise": noise + "; the sampler's own noise is not included",
            "offsets": "zero: the lane bench leaves the sampler mismatch runs to the model bench",
            "ctle_offset": "zero: the lane bench leaves the CTLE mismatch run to the model bench",
        })
        return origins
    bound = front["noise_bound"]
    origins.update({
        "noise": (noise + f"; the sampler's own noise is not included, and its integration "
                  f"adds at most {bound['bound_v_rms'] * 1e3:.2f} mV rms (4kT gamma/(gm T) "
                  f"and the reset noise 2kTC/(gm T)^2 with gamma {NOISE_GAMMA:g}, gm "
                  f"{bound['gm_s'] * 1e3:.2f} mS of the input pair and T = C Vth/(I/2) = "
                  f"{bound['integration_s'] * 1e12:.1f} ps from C {bound['capacitance_f'] * 1e15:.1f} "
                  f"fF at dm, the latch threshold {bound['threshold_v']:.3f} V and the tail "
                  f"current {bound['current_a'] * 1e6:.0f} uA at the start of evaluation)"),
        "offsets": (f"model bench bisection of each sampler's input-referred offset at "
                    f"{corner}, kit mismatch sections with seed {SAMPLER_SEED}, lane clock "
                    f"buffers and loads, 250 ohm source at the CTLE's output common mode"),
        "ctle_offset": (f"model bench operating point of the per-finger CTLE extraction "
                        f"({CTLE_FINGERS}) at {corner}, kit mismatch sections with seed "
                        f"{CTLE_SEED}: differential output at zero input per code, at the "
                        f"slicer inputs"),
    })
    return origins


def rounded(values):
    # Nine digits keep a limiting DC transfer rising, whose output moves by 0.1 uV a step
    # near 0.62 V (ss at -40 C, code 0); seven flattened it.
    return [float(f"{value:.9g}") for value in values]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)




def measure_front(env, channels=tuple(CHANNELS), check=True, sources=False):
    """Pulse responses, DC transfer, slicer noise, decision time and, with check, the pulse
    check; with sources also the sampler offsets, the sampler noise bound and the CTLE
    offset."""
    unknown = [name for name in channels if name not in CHANNELS]
    if "channel_14db" not in channels or unknown:
        raise ModelBenchError(f"the front end needs the 14 dB channel and known channels, "
                              f"not {' '.join(channels)}")
    with ThreadPoolExecutor(max_workers=7) as pool:
        pulse_run = pool.submit(measure_pulses, env, tuple(channels))
        dc_run = pool.submit(measure_dc_transfer, env)
        noise_run = pool.submit(measure_noise, env)
        ctle_run = pool.submit(measure_ctle_offset, env) if sources else None

        # sampler decision time, offsets and noise bound at the CTLE's output common mode
        dc, common_mode = dc_run.result()
        decision_run = pool.submit(measure_decision_time, env, common_mode)
        offset_run = pool.submit(measure_sampler_offsets, env, common_mode) if sources else None
        bound_run = pool.submit(measure_noise_bound, env, common_mode) if sources else None

        # pulse responses against a transient of the front end
        pulses, responses = pulse_run.result()
        check_run = pool.submit(check_pulse, env, pulses, dc) if check else None
        return {"pulses": pulses, "dc": dc, "common_mode": common_mode,
                "low_level_14db": [float(abs(response[0]))
                                   for response in responses["channel_14db"]],
                "noise": noise_run.result(), "decision": decision_run.result(),
                "check": check_run.result() if check else None,
                "offsets": offset_run.result() if sources else None,
                "noise_bound": bound_run.result() if sources else None,
                "ctle_offset": ctle_run.result() if sources else None}


def measure_ring(env):
    """Ring table on the clock part of the lane."""
    decks, files = ring_table_decks(env)
    run_parallel(env, decks)
    return {"table": ring_table_from(env, files)}


def measure_vote(env, band, fine):
    """Vote step and demux timing at one code, and the vote and demux latencies from a
    transient beside them."""
    codes = {"band": band, "fine": fine}
    decks, outputs = vote_decks(env, codes)
    with ThreadPoolExecutor(max_workers=2) as pool:
        latency_run = pool.submit(measure_latencies, env, codes)
        run_parallel(env, decks)
        step, voted, demux = vote_step_from(env, outputs)
        latencies = latency_run.result()
    return {"step": step, "voted": voted, "demux": demux, "latencies": latencies}


def measure_blocks(env, channels=tuple(CHANNELS), check=True, sources=False):
    """Measure every block figure the model needs at the bench's corner, in the bench's own
    run folder, print the figures and write the JSON.

    The front end and the ring table run side by side, and the vote step follows at
    the code nearest 400 MHz. Only the given channels' pulses are measured, and
    the pulse check runs only with check. With sources the sampler and CTLE
    offsets come from mismatch runs, the latencies from a transient and the
    sampler noise with a bound; without them the offsets are zero and the
    latencies are read from the netlists' text, and the file says so.
    """
    vdd, folder = env["vdd"], env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench at {env['corner']}, {vdd:g} V, {env['temp']:g} C", flush=True)
    before = spent()

    # stop at once when the pushing deck is missing, before the long runs
    supply_lines = supply_deck_lines(env)

    with ThreadPoolExecutor(max_workers=3) as pool:
        ring_run = pool.submit(measure_ring, env)
        front_run = pool.submit(measure_front, env, channels, check, sources)
        pushing_run = pool.submit(measure_pushing, env, supply_lines)
        table = ring_run.result()["table"]
        band, fine = locking_code(table)
        vote = measure_vote(env, band, fine)
        front = front_run.result()
        pushing = pushing_run.result()
    pulses, dc, check = front["pulses"], front["dc"], front["check"]
    noise, decision = front["noise"], front["decision"]
    step, voted, demux = vote["step"], vote["voted"], vote["demux"]

    swing, reach = linear_swing(pulses), transfer_reach(dc)
    if reach < swing:
        raise ModelBenchError(f"the DC transfer reaches {reach:.3f} V of linear prediction at "
                              f"every code, but the pulses sum to {swing:.3f} V")
    origins = block_sources(env, front, vote, band, fine, sources)
    vote_latency, demux_latency = vote["latencies"]["vote"], vote["latencies"]["demux"]
    if sources:
        offsets, ctle = front["offsets"], front["ctle_offset"]
    else:
        offsets = [0.0] * 8
        ctle = {"output_v": [0.0] * 8, "input_v": [0.0] * 8, "gain": [0.0] * 8}

    measurements = {
        "corner": env["corner"], "vdd": vdd, "temp": env["temp"],
        "unit_interval_s": UNIT_INTERVAL,
        "channels": [name.removeprefix("channel_") for name in channels],
        "pulse": {name: {"step_s": entry["step_s"], "codes": [rounded(c) for c in entry["codes"]]}
                  for name, entry in pulses.items()},
        "pulse_source": origins["pulse"],
        "dc_transfer": {"codes": [{"linear_v": rounded(c["linear_v"]),
                                   "output_v": rounded(c["output_v"])} for c in dc["codes"]],
                        "source": origins["dc_transfer"]},
        "ctle": {"offset_v": [float(v) for v in ctle["output_v"]],
                 "input_offset_v": [float(v) for v in ctle["input_v"]],
                 "offset_source": origins["ctle_offset"]},
        "sampler": {
            "noise_v_rms": noise,
            "noise_source": origins["noise"],
            "decision_time_s": decision,
            "decision_source": origins["decision"],
            "offsets_v": [float(v) for v in offsets],
            "offset_source": origins["offsets"],
        },
        "ring": {
            "fine_codes": list(FINE_CODES),
            "frequency_hz": [[float(f) for f in row] for row in table],
            "correction": 1.0,
            "correction_source": ("1 in the model and lane benches' block measurements: the "
                                  "clock-part table stands for the whole lane"),
            "vote_step_hz": float(step),
            "vote_step_source": origins["vote_step"],
            "vote_latency_phases": vote_latency,
            "pushing_frequency_hz": pushing["frequency_hz"],
            "pushing_pct_per_v": pushing["pct_per_v"],
            "pushing_source": (origins["pushing"] + f", {PUSHING_FIGURE} "
                               f"{pushing['figure']:.4g} %/V"),
            "window_s": [RING_WINDOW_START, RING_WINDOW_STOP],
            "source": (f"model bench clock part (ring, clock buffers, bias, the clock gates of "
                       f"the samplers and flops, lane wire loads), each point from its operating "
                       f"point, ck0 from "
                       f"{RING_WINDOW_START * 1e9:g} to {RING_WINDOW_STOP * 1e9:g} ns; every band "
                       f"at fine {MID_FINE}, fine {FINE_CODES[0]} and {FINE_CODES[-1]} at bands "
                       f"{', '.join(str(b) for b in SHAPE_BANDS)} and scaled by their "
                       f"interpolated shape in between"),
        },
        "jitter": {"ring_period_rms_s": RING_JITTER, "transmitter_rms_s": 0.0,
                   "source": JITTER_SOURCE},
        "demux": {"latency_phases": demux_latency, "ck200_delay_s": demux["ck200_delay_s"],
                  "launch_delay_s": demux["launch_delay_s"], "timing_source": origins["demux"]},
        "latency_source": origins["latency"],
    }
    (folder / MEASUREMENT_FILE).write_text(json.dumps(measurements))

    figures = []
    for code in (0, 3, 7):
        curve = dc["codes"][code]
        level = PULSE_EMF * front["low_level_14db"][code]
        compression = 20 * np.log10(transfer(curve, level) / level)
        figures.append((f"ctle_compression_db_c{code}", compression))
        figures.append((f"ctle_gain_c{code}", curve["gain"]))
    figures += [
        ("pulse_peak_mv_c3", 1e3 * max(pulses["channel_14db"]["codes"][3])),
        ("linear_swing_mv", 1e3 * swing),
        ("transfer_reach_mv", 1e3 * reach),
    ]
    if check is not None:
        figures += [
            ("pulse_check_linear_max_pct", check["small_max_pct"]),
            ("pulse_check_full_max_pct", check["full_max_pct"]),
            ("pulse_check_full_rms_pct", check["full_rms_pct"]),
            ("pulse_check_centre_mv", check["full_centre_mv"]),
        ]
    figures += [
        ("noise_mv_rms", 1e3 * noise),
        ("decision_time_ps", 1e12 * decision),
        ("offset_worst_mv", 1e3 * np.max(np.abs(offsets))),
        ("ctle_offset_max_mv", 1e3 * np.max(np.abs(ctle["input_v"]))),
        ("ring_table_points", len(ring_points())),
        ("ring_low_mhz", table[0][0] / 1e6),
        ("ring_high_mhz", table[-1][-1] / 1e6),
        ("vote_band", band),
        ("vote_fine", fine),
        ("vote_table_mhz", table_frequency(table, band, fine) / 1e6),
        ("vote_step_mhz", step / 1e6),
        ("vote_late_mhz", voted["late"] / 1e6),
        ("vote_early_mhz", voted["early"] / 1e6),
        ("vote_latency_phases", vote_latency),
        ("pushing_max_pct_per_v", max(abs(value) for value in pushing["pct_per_v"])),
        ("demux_latency_phases", demux_latency),
        ("ck200_delay_ps", 1e12 * demux["ck200_delay_s"]),
        ("launch_delay_ps", 1e12 * demux["launch_delay_s"]),
    ]
    for name in (BEYOND_REACH_CHANNEL, EDGE_OF_REACH_CHANNEL):
        if f"channel_{name}" in pulses:
            figures += reach_eyes(name, pulses[f"channel_{name}"])
    if sources:
        for name, value in enumerate(offsets):
            figures.append((f"offset_mv_{list(SAMPLER_PHASE)[name]}", 1e3 * value))
        figures.append(("offset_spread_mv", 1e3 * np.ptp(offsets)))
        for code in BOOST_CODES:
            figures.append((f"ctle_offset_mv_c{code}", 1e3 * ctle["input_v"][code]))
            figures.append((f"ctle_offset_out_mv_c{code}", 1e3 * ctle["output_v"][code]))
        bound = front["noise_bound"]
        figures += [("sampler_noise_bound_mv", 1e3 * bound["bound_v_rms"]),
                    ("sampler_integration_ps", 1e12 * bound["integration_s"])]
    figures.append(("vote_flop_delay_ps", 1e12 * vote["latencies"]["vote_delay_s"]))
    parts = [("pulse", "pulse"), ("dc_transfer", "dc_transfer"), ("noise", "noise"),
             ("decision", "decision"), ("ring_table", r"ring_table\d+"),
             ("vote_step", "vote_(late|early)"), ("ring_supply", "ring_supply")]
    parts.append(("latency", "latency"))
    if sources:
        parts += [("sampler_offsets", "sampler_offsets"), ("ctle_offset", "ctle_offset"),
                  ("noise_bound", "noise_bound")]
    if check is not None:
        parts.insert(2, ("pulse_check", "pulse_check"))
    for part, decks in parts:
        figures.append((f"cpu_s_{part}", spent(decks)))
    figures.append(("cpu_s_blocks", spent() - before))
    for name, value in figures:
        report(name, value)
    return measurements


# model runs

LOCK_PPM = (300.0, -300.0)
REACH_STARTS = (0, 3, 7)
# The 42 dB channel is shut at every code, so no run on it may lock. The
# 28 dB channel opens at the top codes at some corners, so a lock on it is
# right unless errors follow it.
BEYOND_REACH_CHANNEL = "42db"
EDGE_OF_REACH_CHANNEL = "28db"
SEED = 1
MODEL_WORKERS = 4
_compiled = {}


def model_tools():
    sys.path.insert(0, str(ROOT / "model"))
    import params
    import simulate
    return params, simulate


def parameter_file(env, measurements, name):
    """Write the measurements and their parameter file into the bench folder."""
    params, _ = model_tools()
    source = env["folder"] / f"{name}.json"
    target = env["folder"] / f"{name}.txt"
    source.write_text(json.dumps(measurements))
    params.generate(source, target)
    return target


def compiled():
    """The model's binary, compiled once for its sources (model/simulate.py)."""
    if "model" not in _compiled:
        _, simulate = model_tools()
        _compiled["model"] = simulate.compile()
        print(f"model binary {_compiled['model']}", flush=True)
    return _compiled["model"]


MEASURED_LINE = "# channels measured "


def measured_channels(parameters):
    """Channels whose tables a parameter file holds as measured; every one without the line."""
    params, _ = model_tools()
    for line in pathlib.Path(parameters).read_text().splitlines():
        if line.startswith(MEASURED_LINE):
            return line[len(MEASURED_LINE):].split(";")[0].split()
    return list(params.CHANNELS)


def run_cases(env, parameters, cases):
    """Run model cases (dicts of plusargs) side by side; results in order."""
    _, simulate = model_tools()

    # refuse a channel whose lines only repeat another's
    measured = measured_channels(parameters)
    unmeasured = sorted({case.get("channel", "14db") for case in cases} - set(measured))
    if unmeasured:
        raise ModelBenchError(f"{parameters} holds no measured tables of {' '.join(unmeasured)}")
    binary = compiled()
    with ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        futures = [pool.submit(simulate.run, binary, parameters, dict(case, seed=SEED))
                   for case in cases]
        return [future.result() for future in futures]


LOCK_STOP_US = 60.0


def lock_time(result, stop_us):
    """Lock time of a run, or its stop time when it never locked."""
    if result["locked"] == 1:
        return float(result["lock_time_us"])
    return float(result.get("simulated_us", stop_us))


def train(env, measurements, ppm=0.0, boost_start=3):
    """Codes that the logic finds on the model at the given offset and start code."""
    parameters = parameter_file(env, measurements, "train_params")
    result = run_cases(env, parameters, [{"ppm": ppm, "boost_start": boost_start,
                                          "channel": "14db", "after_lock_us": 10}])[0]
    if result["locked"] != 1:
        raise ModelBenchError(f"training at {ppm:g} ppm from boost {boost_start} never locked")
    return {"band": int(result["band"]), "fine": int(round(result["fine_average"])),
            "fine_average": float(result["fine_average"]), "boost": int(result["boost"]),
            "lock_time_us": float(result["lock_time_us"])}


def model_eye(env, measurements, codes, bits, first, count):
    """Eye of the model's slicer waveform on exactly these bits at the trained boost code."""
    parameters = parameter_file(env, measurements, "eye_params")
    bits_file = env["folder"] / "eye_bits.txt"
    wave_file = env["folder"] / "eye_wave.txt"
    bits_file.write_text("".join(f"{int(bit)}\n" for bit in bits))
    if wave_file.exists():
        wave_file.unlink()
    result = run_cases(env, parameters, [{"mode": "wave", "bits": bits_file, "wave": wave_file,
                                          "code": int(codes["boost"]), "channel": "14db"}])[0]
    if result["bits"] != len(bits):
        raise ModelBenchError(f"model wave holds {result['bits']} bits, {len(bits)} sent")
    time, voltage = read_wave(wave_file)
    eye = measure.eye(time, voltage, list(bits), first, count)
    return {"height_mv": float(eye["height"]), "width_ui": float(eye["width"])}


def read_wave(path):
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelBenchError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except ValueError:
            raise ModelBenchError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if table.shape[0] < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ModelBenchError(f"{path}: no rising time column of finite values")
    return table[:, 0], table[:, 1]


def main_model(env):
    measurements = measure_blocks(env, sources=True)
    parameters = parameter_file(env, measurements, "model_params")
    before = cpu_seconds()

    # All cases go side by side: lock from every boost start code on the 14 dB
    # channel, the channel beyond reach, the channel at the edge of reach, the
    # 18 dB channel's errors after lock and the codes at 0 ppm. A run that has
    # not locked by LOCK_STOP_US already fails the 50 us row, so it stops there.
    cases = [{"ppm": ppm, "boost_start": code, "channel": "14db", "after_lock_us": 2,
              "stop_us": LOCK_STOP_US} for ppm in LOCK_PPM for code in BOOST_CODES]
    beyond = [{"ppm": 0.0, "boost_start": code, "channel": BEYOND_REACH_CHANNEL}
              for code in REACH_STARTS]
    edge = [{"ppm": ppm, "boost_start": code, "channel": EDGE_OF_REACH_CHANNEL}
            for ppm in LOCK_PPM for code in REACH_STARTS]
    long_case = {"ppm": 0.0, "channel": "18db"}
    train_case = {"ppm": 0.0, "boost_start": 3, "channel": "14db", "after_lock_us": 10}
    every = run_cases(env, parameters, [long_case] + beyond + edge + cases + [train_case])
    long, every = every[0], every[1:]
    beyond_results, every = every[:len(beyond)], every[len(beyond):]
    edge_results, every = every[:len(edge)], every[len(edge):]
    results, trained = every[:-1], every[-1]

    times = []
    for case, result in zip(cases, results):
        time = lock_time(result, LOCK_STOP_US)
        times.append(time)
        state = "locked" if result["locked"] == 1 else "never locked, stop time taken"
        print(f"lock at {case['ppm']:+g} ppm from boost {case['boost_start']}: {time:.2f} us, "
              f"{state}, band {result['band']} fine {result['fine']} boost {result['boost']}",
              flush=True)
    never = sum(result["locked"] != 1 for result in results)
    if never:
        print(f"{never} runs never locked; lock_time_us holds their stop time", flush=True)
    for case, result in zip(beyond, beyond_results):
        print(f"{BEYOND_REACH_CHANNEL} at 0 ppm from boost {case['boost_start']}: "
              f"locked {result['locked']}, timeout {result['timeout_raised']}, "
              f"boost {result['boost']}", flush=True)
    for case, result in zip(edge, edge_results):
        print(f"{EDGE_OF_REACH_CHANNEL} at {case['ppm']:+g} ppm from boost {case['boost_start']}: "
              f"locked {result['locked']}, timeout {result['timeout_raised']}, "
              f"boost {result['boost']}, errors after lock {result['prbs_errors']} "
              f"in {result['prbs_bits']} bits", flush=True)
    false_locks = sum(result["locked"] == 1 for result in beyond_results)
    timeout = int(all(result["timeout_raised"] == 1 for result in beyond_results))
    edge_false_locks = sum(result["false_lock"] == 1 for result in edge_results)
    model_cpu = cpu_seconds() - before
    if trained["locked"] == 1:
        print(f"codes at 0 ppm: band {trained['band']}, fine {round(trained['fine_average'])} "
              f"(average {trained['fine_average']:.2f}), boost {trained['boost']}, "
              f"lock {trained['lock_time_us']:.2f} us", flush=True)
    else:
        print("codes at 0 ppm: never locked", flush=True)
    if long["locked"] == 1:
        report("errors_18db", long["prbs_errors"])
        report("bits_18db", long["prbs_bits"])
    else:
        print("18 dB channel: never locked, so errors_18db is not printed", flush=True)
    report("lock_time_us", max(times))
    report("false_locks", false_locks)
    report("timeout_raised", timeout)
    report("edge_false_locks", edge_false_locks)
    report("cpu_s_model", model_cpu)

#!/usr/bin/env python3
"""Lane bench"""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeas import measure  # noqa: E402
from rxmeas.tx import PRBS7_PERIOD, UNIT_INTERVAL, prbs7, tx_subckt  # noqa: E402
from rxmeas.wrdata import read_wrdata  # noqa: E402

RING_TARGET = 1 / (4 * UNIT_INTERVAL)
RING_PERIOD = 1 / RING_TARGET

# Bit budget of the transient, in UI of the transmitter. The quiet bits keep
# pd_en low past the channel delay and past the ring table's window.
QUIET_BITS = 30
SETTLE_BITS = 200
TOTAL_BITS = 388
COUNTED_MINIMUM = 127

# slicer voltage below which a decision is not judged, beyond the sampler offset
SLICER_MARGIN = 0.025

# ring table runs
TABLE_SETTLE = 8e-9
TABLE_STOP = 16e-9
FINE_MID = 64
FINE_TOP = 127

# boost code 3 at every corner: the widest eye of the ctle scratch runs on the 14 dB channel
BOOST_CODE = {"tt": 3, "ss": 3, "ff": 3}

DIGITAL_OUTPUTS = [f"dw{k}" for k in range(8)] + [f"ew{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def code_sources(name, width, value, vdd):
    """Static code bits as the logic's outputs, each a level behind 100 ohm."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{name}{bit} {name}{bit}_drv 0 {level:g}")
        lines.append(f"r{name}{bit} {name}{bit}_drv {name}{bit} 100")
    return lines


def fixture(env, codes, bits, pd_enable_at):
    """Bench around the lane: transmitter, channel, supply, bias, codes and logic loads."""
    vdd = env["vdd"]
    lines = [
        "lane bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'lane' / 'wires.spice'}",
        f".include {ROOT / 'lane' / 'lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        tx_subckt(bits),
        "vdd vdd 0 {vdd}",
        "xtx txp txn tx",
        "xch txp txn rxp rxn channel",
    ]

    # bench bias current, from the supply through a mirror's output resistance
    lines += ["ibias vdd ibias 50u", "rbias vdd ibias 1meg"]

    lines += code_sources("boost", 3, codes["boost"], vdd)
    lines += code_sources("band", 4, codes["band"], vdd)
    lines += code_sources("fine", 7, codes["fine"], vdd)
    lines.append(f"vpd_en pd_en_drv 0 pwl(0 0 {pd_enable_at:g} 0 {pd_enable_at + 100e-12:g} {vdd:g})")
    lines.append("rpd_en pd_en_drv pd_en 100")

    lines += [
        "xlane rxp rxn ibias boost0 boost1 boost2 band0 band1 band2 band3",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 pd_en",
        "+ " + " ".join(DIGITAL_OUTPUTS) + " ck200 vdd 0 lane",
    ]

    # logic input flops as loads: one gate and 20 fF of route each
    for name in DIGITAL_OUTPUTS + ["ck200"]:
        lines.append(f"xln{name} {name}_q {name} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
        lines.append(f"xlp{name} {name}_q {name} vdd vdd sg13_lv_pmos w=1u l=0.13u")
        lines.append(f"xlw{name} {name} 0 cparasitic c=20f")
    return lines


def run_deck(env, name, lines, signals, stop, step):
    """Write and run one deck; return time and the signals written by wrdata.

    A run whose operating point fails is repeated once with a lower shunt
    resistance on every node, which only eases the Newton start.
    """
    for shunt in ("1e12", "1e10"):
        result, data = run_once(env, name, lines, signals, stop, step, shunt)
        if "operating point could not be simulated" not in result.stdout:
            break
        print(f"{name}: operating point failed with rshunt={shunt}", flush=True)
    failure = [line for line in result.stdout.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failure:
        raise BenchError(f"{name}: ngspice failed: {' | '.join(failure[:5]) or result.returncode}")
    child = os.times()
    print(f"{name}: done, {child.children_user:.0f} s of ngspice so far", flush=True)
    return read_wrdata(data, list(signals))


def run_once(env, name, lines, signals, stop, step, shunt):
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    vectors = " ".join(signals.values())
    lines = lines + [
        f".tran {step:g} {stop:g}",
        # Relaxed tolerance: every block switches at the ring rate, and the
        # default reltol doubles the run time for no change in the decisions.
        # A shunt on every node (1 Tohm, 10 Gohm on the retry) lets the operating
        # point converge where the latches and the ring's balanced point stall it.
        f".options method=gear maxord=2 reltol=3e-3 rshunt={shunt}",
        ".control",
        "set wr_vecnames=0",
        "run",
        f"wrdata {data} {vectors}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    return result, data


def ring_frequency(env, band, fine, boost):
    """Free-running ring frequency of the lane's own clocks at one code, pd off."""
    # the first 16 ns of the lane run itself at this code, with pd_en still low
    codes = {"boost": boost, "band": band, "fine": fine}
    lines = fixture(env, codes, TOTAL_BITS, pd_enable_at=QUIET_BITS * UNIT_INTERVAL)
    signals = {"ck0": "v(xlane.ck0)"}
    time, values = run_deck(env, f"table_b{band}_f{fine}", lines, signals, TABLE_STOP, 20e-12)
    frequency = measure.ring_frequency(time, values["ck0"], env["vdd"], TABLE_SETTLE, TABLE_STOP)
    print(f"ring table: band {band}, fine {fine}: {frequency / 1e6:.3f} MHz", flush=True)
    return frequency


def choose_codes(env, boost):
    """Band by bisection at mid fine code, then fine on the secant of the nearest codes."""
    table = {}

    def frequency(band, fine):
        if (band, fine) not in table:
            table[band, fine] = ring_frequency(env, band, fine, boost)
        return table[band, fine]

    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle, FINE_MID) <= RING_TARGET:
            low = middle
        else:
            high = middle - 1
    band = low

    # neighbour whose mid code lies nearer the target
    if band < 15 and abs(frequency(band + 1, FINE_MID) - RING_TARGET) < abs(frequency(band, FINE_MID) - RING_TARGET):
        band += 1

    # fine code on the secant through the two nearest measured codes
    middle = frequency(band, FINE_MID)
    other = 0 if middle > RING_TARGET else FINE_TOP
    edge = frequency(band, other)
    if not min(middle, edge) <= RING_TARGET <= max(middle, edge):
        raise BenchError(f"band {band} spans {middle / 1e6:.2f} to {edge / 1e6:.2f} MHz "
                         f"at fine {FINE_MID} and {other}, which misses {RING_TARGET / 1e6:.1f} MHz")
    for _ in range(2):
        measured = sorted((abs(f - RING_TARGET), code) for (b, code), f in table.items() if b == band)
        (_, first), (_, second) = measured[:2]
        slope = (frequency(band, first) - frequency(band, second)) / (first - second)
        fine = min(FINE_TOP, max(0, round(first + (RING_TARGET - frequency(band, first)) / slope)))
        if (band, fine) in table:
            break
        frequency(band, fine)
    fine = min((abs(f - RING_TARGET), code) for (b, code), f in table.items() if b == band)[1]
    return band, fine, table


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


def lane_run(env, band, fine, boost):
    bits = prbs7(TOTAL_BITS)
    pd_enable_at = QUIET_BITS * UNIT_INTERVAL
    lines = fixture(env, {"boost": boost, "band": band, "fine": fine}, TOTAL_BITS, pd_enable_at)
    signals = lane_signals()
    stop = TOTAL_BITS * UNIT_INTERVAL
    time, values = run_deck(env, "lane", lines, signals, stop, 20e-12)
    return bits, time, values


def report(env, bits, time, values, band, fine, boost, table):
    vdd = env["vdd"]
    count_start = (QUIET_BITS + SETTLE_BITS) * UNIT_INTERVAL
    stop = time[-1]

    # free-running ring error while pd_en is low, over the ring table's own window
    ring = measure.ring_frequency(time, values["ck0"], vdd, TABLE_SETTLE, TABLE_STOP)
    ring_error = measure.ppm_error(ring, RING_TARGET)

    # demux words captured on rising ck200 after the settling bits
    captures = measure.crossings(time, values["ck200"], vdd / 2)
    captures = captures[captures >= count_start]
    words = {name: [int(v > vdd / 2) for v in np.interp(captures, time, values[name])]
             for name in DIGITAL_OUTPUTS}
    received = [words[f"dw{k}"][n] for n in range(len(captures)) for k in range(8)]
    errors, compared, offset = measure.prbs_errors(received, minimum=COUNTED_MINIMUM)

    # edge and data words against decisions read off the slicer waveform
    differential = values["slp"] - values["sln"]
    _, slicer = measure.slicer_periods(time, differential, values["ck0"], vdd)
    periods = measure.demux_periods([{name: words[name][n] for name in DIGITAL_OUTPUTS}
                                     for n in range(len(captures))])
    slicer_data, slicer_edges, edges_checked, _ = measure.edge_mismatches(periods, slicer,
                                                                          SLICER_MARGIN)

    # eye at the slicer inputs over the counted bits
    first = QUIET_BITS + SETTLE_BITS
    eye = measure.eye(time, differential, bits, first, TOTAL_BITS - first - 30)

    energy = measure.energy_per_bit(time, values["supply"], vdd, count_start, stop)
    # pin mean over exactly one PRBS7 period, so the pattern's own content cancels
    pin_mean = measure.mean_differential(time, values["rxp"], values["rxn"], count_start,
                                         count_start + PRBS7_PERIOD * UNIT_INTERVAL)

    # proportional path votes after settling
    up = down = 0.0
    for k in range(4):
        votes = measure.vote_balance(time, values[f"up{k}"], values[f"dn{k}"], vdd,
                                     RING_PERIOD, count_start, stop)
        up += votes[0]
        down += votes[1]
    balance = (up - down) / (up + down) if up + down > 0 else 0.0

    print(f"codes: band {band}, fine {fine}, boost {boost}; {len(table)} ring table runs")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"prbs_offset = {offset}")
    print(f"data_slicer_mismatches = {slicer_data}")
    print(f"edge_mismatches = {slicer_edges}")
    print(f"edges_checked = {edges_checked}")
    print(f"eye_height_mv = {eye['height']:.2f}")
    print(f"eye_width_ui = {eye['width']:.4f}")
    print(f"chain_delay_ns = {eye['delay'] * 1e9:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"pin_mean_mv = {pin_mean:.3f}")
    print(f"ring_mhz = {ring / 1e6:.4f}")
    print(f"ring_error_ppm = {ring_error:.1f}")
    print(f"votes_up = {up:.1f}")
    print(f"votes_down = {down:.1f}")
    print(f"vote_balance = {balance:.4f}")
    print(f"band_code = {band}")
    print(f"fine_code = {fine}")
    print(f"boost_code = {boost}")


def main(argv):
    if len(argv) != 2 or argv[1] != "lane":
        raise BenchError("usage: lane.py lane")
    env = environment()
    boost = BOOST_CODE[env["corner"]]
    print(f"lane bench at {env['corner']}, {env['vdd']} V", flush=True)
    band, fine, table = choose_codes(env, boost)
    bits, time, values = lane_run(env, band, fine, boost)
    report(env, bits, time, values, band, fine, boost, table)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Exception as error:  # a bench that can't finish must fail
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Bench transmitter"""

PRBS7_TAPS = (7, 6)
PRBS7_SEED = 0b1111111
PRBS7_PERIOD = 127

UNIT_INTERVAL = 625e-12
EDGE_20_80 = 80e-12
SWING_PER_SIDE = 0.4
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 200e-15
COUPLING_CAPACITANCE = 100e-9


def prbs7(count, state=PRBS7_SEED):
    """PRBS7 bits of x^7 + x^6 + 1, oldest stage shifted out first."""
    if not 0 < state < 2**7:
        raise ValueError(f"PRBS7 state {state} is not a nonzero 7-bit value")
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> (PRBS7_TAPS[0] - 1)) ^ (state >> (PRBS7_TAPS[1] - 1))) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def sent_bits(count, unit_interval=UNIT_INTERVAL):
    """Bits sent by the transmitter and the start time of each."""
    bits = prbs7(count)
    return bits, [k * unit_interval for k in range(count)]


def edge_points(bits, unit_interval=UNIT_INTERVAL, start="zero"):
    """PWL corners of the positive side EMF, in volts about 0."""
    if start not in ("zero", "one"):
        raise ValueError(f"start must be 'zero' or 'one', not {start!r}")
    ramp = EDGE_20_80 / 0.6
    level = 0.0 if start == "zero" else SWING_PER_SIDE
    points = [(0.0, level)]
    for k, bit in enumerate(bits):
        target = SWING_PER_SIDE if bit else -SWING_PER_SIDE
        if target != level:
            # keep the slew rate when the first edge leaves 0 V
            duration = ramp * abs(target - level) / (2 * SWING_PER_SIDE)
            begin = k * unit_interval
            if begin > points[-1][0]:
                points.append((begin, level))
            points.append((begin + duration, target))
            level = target
    points.append((len(bits) * unit_interval, level))
    return points


def pwl_text(points, sign):
    pairs = [f"{t * 1e12:.3f}p {sign * v:g}" for t, v in points]
    lines = []
    for i in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[i:i + 8]))
    return "\n".join(lines)


def tx_subckt(count, unit_interval=UNIT_INTERVAL, start="zero", name="tx", bits=None):
    """Transmitter subcircuit text with ports outp and outn on the board side of the couplings.

    It sends the first count PRBS7 bits unless bits are given.
    """
    points = edge_points(prbs7(count) if bits is None else bits[:count], unit_interval, start)
    return "\n".join([
        f".subckt {name} outp outn",
        "vemfp emfp 0 pwl(",
        pwl_text(points, 1) + ")",
        "vemfn emfn 0 pwl(",
        pwl_text(points, -1) + ")",
        f"rsourcep emfp padp {SOURCE_RESISTANCE:g}",
        f"rsourcen emfn padn {SOURCE_RESISTANCE:g}",
        f"cpadp padp 0 {PAD_CAPACITANCE:g}",
        f"cpadn padn 0 {PAD_CAPACITANCE:g}",
        f"ccouplep padp outp {COUPLING_CAPACITANCE:g}",
        f"ccouplen padn outn {COUPLING_CAPACITANCE:g}",
        f".ends {name}",
    ]) + "\n"

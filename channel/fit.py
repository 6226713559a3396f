#!/usr/bin/env python3
"""Board channel fit and netlist writer."""

import pathlib
import sys

import numpy as np

# board
LIGHT_SPEED = 299792458.0
MU0 = 4e-7 * np.pi
COPPER_CONDUCTIVITY = 5.8e7
Z0 = 50.0
DIELECTRIC_CONSTANT = 4.2
LOSS_TANGENT = 0.025
REFERENCE_FREQUENCY = 1e9
TRACE_WIDTH = 4 * 25.4e-6
TRACE_THICKNESS = 17.5e-6
LENGTH = 2.0

# connector, per line
CONNECTOR_INDUCTANCE = 0.4e-9
CONNECTOR_CAPACITANCE = 0.25e-12

# targets
TARGET_FREQUENCY = 800e6
TARGET_LOSS_DB = 14.0
STRETCH_LOSS_DB = 18.0

# ladder
BULK_FRACTION = 0.03
SECTION_DELAY = 60e-12
SKIN_CORNERS = np.array([100e6, 1e9, 10e9])
DIELECTRIC_CORNERS = np.array([30e6, 300e6, 3e9])
FIT_FREQUENCIES = np.logspace(np.log10(30e6), np.log10(5e9), 200)

OUTPUT = pathlib.Path(__file__).with_name("channel.spice")


def line_inductance():
    return Z0 * np.sqrt(DIELECTRIC_CONSTANT) / LIGHT_SPEED


def line_capacitance():
    return np.sqrt(DIELECTRIC_CONSTANT) / (LIGHT_SPEED * Z0)


def dc_resistance():
    return 1.0 / (COPPER_CONDUCTIVITY * TRACE_WIDTH * TRACE_THICKNESS)


def conductor_impedance(freq, scale):
    """Internal impedance per meter, Rdc*sqrt(1 + j f/f0), with R rising as scale*Rs/w."""
    rdc = dc_resistance()
    surface_per_sqrt_hz = np.sqrt(np.pi * MU0 / COPPER_CONDUCTIVITY)
    ac_per_sqrt_hz = scale * surface_per_sqrt_hz / TRACE_WIDTH
    corner = 0.5 * (rdc / ac_per_sqrt_hz) ** 2
    return rdc * np.sqrt(1 + 1j * freq / corner)


def dielectric_conductance(freq):
    return 2 * np.pi * freq * line_capacitance() * LOSS_TANGENT


def fit_skin(scale):
    """Series R||L branches whose sum follows the internal impedance above DC."""
    target = conductor_impedance(FIT_FREQUENCIES, scale) - dc_resistance()
    ratio = 1j * FIT_FREQUENCIES[:, None] / SKIN_CORNERS[None, :]
    basis = ratio / (1 + ratio)
    weight = 1 / np.abs(target)[:, None]
    system = np.vstack([(basis * weight).real, (basis * weight).imag])
    rhs = np.concatenate([(target * weight[:, 0]).real, (target * weight[:, 0]).imag])
    resistance = nonnegative_least_squares(system, rhs)
    used = resistance > 0
    return resistance[used], resistance[used] / (2 * np.pi * SKIN_CORNERS[used])


def fit_dielectric():
    """Series R-C branches whose conductance follows omega*C*tan(delta)."""
    ratio = FIT_FREQUENCIES[:, None] / DIELECTRIC_CORNERS[None, :]
    basis = ratio**2 / (1 + ratio**2)
    target = dielectric_conductance(FIT_FREQUENCIES)
    weight = 1 / target[:, None]
    conductance = nonnegative_least_squares(basis * weight, np.ones(len(target)))
    used = conductance > 0
    return 1 / conductance[used], conductance[used] / (2 * np.pi * DIELECTRIC_CORNERS[used])


def nonnegative_least_squares(system, rhs):
    """Least squares that drops negative terms one at a time."""
    active = np.ones(system.shape[1], dtype=bool)
    while True:
        solution = np.zeros(system.shape[1])
        solution[active] = np.linalg.lstsq(system[:, active], rhs, rcond=None)[0]
        if solution.min() >= 0:
            return solution
        active[np.argmin(solution)] = False


def branch_impedance(freq, resistance, inductance):
    jw = 2j * np.pi * freq[:, None]
    return (resistance * jw * inductance / (resistance + jw * inductance)).sum(axis=1)


def branch_admittance(freq, resistance, capacitance):
    jw = 2j * np.pi * freq[:, None]
    return (jw * capacitance / (1 + jw * resistance * capacitance)).sum(axis=1)


def dispersion_capacitance(diel_r, diel_c):
    """Capacitance the dielectric branches add at the reference frequency."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    return branch_admittance(np.array([REFERENCE_FREQUENCY]), diel_r, diel_c)[0].imag / omega


def design(scale, length):
    """Element values of one line for a conductor scale and a length."""
    skin_r, skin_l = fit_skin(scale)
    diel_r, diel_c = fit_dielectric()
    dispersion = dispersion_capacitance(diel_r, diel_c)
    ladder_c = BULK_FRACTION * line_capacitance() * length
    ladder_delay = Z0 * (ladder_c + dispersion * length)
    total_delay = length * np.sqrt(DIELECTRIC_CONSTANT) / LIGHT_SPEED
    return {
        "length": length,
        "sections": int(np.ceil(ladder_delay / SECTION_DELAY)),
        "rdc": dc_resistance() * length,
        "skin_r": skin_r * length,
        "skin_l": skin_l * length,
        "diel_r": diel_r / length,
        "diel_c": diel_c * length,
        "ladder_l": ladder_delay * Z0,
        "ladder_c": ladder_c,
        "ladder_delay": ladder_delay,
        "line_delay": total_delay - ladder_delay,
    }


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * z, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * y], [y, one]])


def cascade(*blocks):
    result = blocks[0]
    for block in blocks[1:]:
        result = np.einsum("ijf,jkf->ikf", result, block)
    return result


def ladder_abcd(freq, values):
    """Sections of series loss, shunt dielectric, series L and shunt C, in that order."""
    n = values["sections"]
    jw = 2j * np.pi * freq
    loss = (values["rdc"] + branch_impedance(freq, values["skin_r"], values["skin_l"])) / n
    dielectric = branch_admittance(freq, values["diel_r"], values["diel_c"]) / n
    section = cascade(abcd_series(loss), abcd_shunt(dielectric),
                      abcd_series(jw * values["ladder_l"] / n),
                      abcd_shunt(jw * values["ladder_c"] / n))
    result = section
    for _ in range(n - 1):
        result = cascade(result, section)
    return result


def delay_abcd(freq, delay):
    angle = 2 * np.pi * freq * delay
    return np.array([[np.cos(angle), 1j * Z0 * np.sin(angle)],
                     [1j * np.sin(angle) / Z0, np.cos(angle)]])


def connector_abcd(freq):
    jw = 2j * np.pi * freq
    return cascade(abcd_series(jw * CONNECTOR_INDUCTANCE / 2),
                   abcd_shunt(jw * CONNECTOR_CAPACITANCE),
                   abcd_series(jw * CONNECTOR_INDUCTANCE / 2))


def s21(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def model_s21(freq, values):
    """SDD21 of the netlist; the lines are identical and uncoupled, so SDD21 = S21."""
    return s21(cascade(connector_abcd(freq), ladder_abcd(freq, values),
                       delay_abcd(freq, values["line_delay"]), connector_abcd(freq)))


def distributed_s21(freq, scale, length):
    """S21 of the same line per meter as an exact distributed line."""
    skin_r, skin_l = fit_skin(scale)
    diel_r, diel_c = fit_dielectric()
    jw = 2j * np.pi * freq
    per_meter_c = line_capacitance() - dispersion_capacitance(diel_r, diel_c)
    impedance = (dc_resistance() + jw * line_inductance()
                 + branch_impedance(freq, skin_r, skin_l))
    admittance = jw * per_meter_c + branch_admittance(freq, diel_r, diel_c)
    gamma = np.sqrt(impedance * admittance)
    zc = np.sqrt(impedance / admittance)
    angle = gamma * length
    line = np.array([[np.cosh(angle), zc * np.sinh(angle)],
                     [np.sinh(angle) / zc, np.cosh(angle)]])
    return s21(cascade(connector_abcd(freq), line, connector_abcd(freq)))


def loss_db(freq, values):
    return -20 * np.log10(np.abs(model_s21(np.array([freq]), values)[0]))


def solve(function, low, high, target, steps=60):
    """Bisection on an increasing function."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def format_value(value):
    return f"{value:.6g}"


def line_netlist(name, values):
    """One line as text: connector, ladder, delay line, connector."""
    n = values["sections"]
    lines = [f".subckt {name} a b"]
    lines.append(f"lca a ca {format_value(CONNECTOR_INDUCTANCE / 2)}")
    lines.append(f"cca ca 0 {format_value(CONNECTOR_CAPACITANCE)}")
    lines.append(f"lcb ca n0 {format_value(CONNECTOR_INDUCTANCE / 2)}")
    for i in range(1, n + 1):
        lines += section_netlist(i, f"n{i - 1}", f"n{i}", values, n)
    lines.append(f"tdelay n{n} 0 cb 0 z0={format_value(Z0)} "
                 f"td={format_value(values['line_delay'])} rel=10")
    lines.append(f"lcc cb cc {format_value(CONNECTOR_INDUCTANCE / 2)}")
    lines.append(f"ccc cc 0 {format_value(CONNECTOR_CAPACITANCE)}")
    lines.append(f"lcd cc b {format_value(CONNECTOR_INDUCTANCE / 2)}")
    lines.append(f".ends {name}")
    return lines


def section_netlist(i, start, end, values, n):
    middle = f"m{i}"
    lines = [f"r{i} {start} k{i}_0 {format_value(values['rdc'] / n)}"]

    # skin effect
    branches = list(zip(values["skin_r"], values["skin_l"]))
    node = f"k{i}_0"
    for k, (resistance, inductance) in enumerate(branches):
        following = middle if k == len(branches) - 1 else f"k{i}_{k + 1}"
        lines.append(f"rk{i}_{k} {node} {following} {format_value(resistance / n)}")
        lines.append(f"lk{i}_{k} {node} {following} {format_value(inductance / n)}")
        node = following

    # dielectric loss
    for k, (resistance, capacitance) in enumerate(zip(values["diel_r"], values["diel_c"])):
        lines.append(f"rd{i}_{k} {middle} d{i}_{k} {format_value(resistance * n)}")
        lines.append(f"cd{i}_{k} d{i}_{k} 0 {format_value(capacitance / n)}")

    # bulk line
    lines.append(f"l{i} {middle} {end} {format_value(values['ladder_l'] / n)}")
    lines.append(f"c{i} {end} 0 {format_value(values['ladder_c'] / n)}")
    return lines


def differential_netlist(name, line):
    return [f".subckt {name} inp inn outp outn",
            f"xp inp outp {line}",
            f"xn inn outn {line}",
            f".ends {name}"]


def channel_text():
    """Fit the conductor scale to the target, size the long channels, give the netlist."""
    scale = solve(lambda s: loss_db(TARGET_FREQUENCY, design(s, LENGTH)),
                  0.05, 3.0, TARGET_LOSS_DB)
    nominal = design(scale, LENGTH)
    double = design(scale, 2 * LENGTH)
    triple = design(scale, 3 * LENGTH)
    stretch_length = solve(lambda x: loss_db(TARGET_FREQUENCY, design(scale, x)),
                           LENGTH, 2 * LENGTH, STRETCH_LOSS_DB)
    stretch = design(scale, stretch_length)

    header = [
        "* Board channel, 50 ohm stripline with two connectors",
        "* Generated by channel/fit.py; regenerate with python3 channel/fit.py",
        f"* conductor scale {scale:.4f}, Dk {DIELECTRIC_CONSTANT}, tan(delta) {LOSS_TANGENT}",
        f"* pulse response within {100 * pulse_difference(scale, nominal):.1f}% of its peak "
        "of the same line solved as a distributed line",
    ]
    for label, values in (("channel", nominal), ("channel_28db", double),
                          ("channel_18db", stretch), ("channel_42db", triple)):
        loss = loss_db(TARGET_FREQUENCY, values)
        delay = values["line_delay"] + values["ladder_delay"]
        header.append(f"* {label}: {values['length']:.4f} m, SDD21 -{loss:.3f} dB at 800 MHz,"
                      f" delay {delay * 1e9:.3f} ns, {values['sections']} sections")

    body = []
    for label, values in (("line_2m", nominal), ("line_4m", double),
                          ("line_stretch", stretch), ("line_6m", triple)):
        body += [""] + line_netlist(label, values)
    body += [""] + differential_netlist("channel", "line_2m")
    body += [""] + differential_netlist("channel_28db", "line_4m")
    body += [""] + differential_netlist("channel_18db", "line_stretch")
    body += [""] + differential_netlist("channel_42db", "line_6m")
    return "\n".join(header + body) + "\n", scale, nominal


def pulse_difference(scale, nominal):
    """Largest difference of the unit pulse responses of netlist and distributed line."""
    count, step = 2**15, 5e-12
    freq = np.fft.rfftfreq(count, step)
    freq[0] = 1.0
    time = np.arange(count) * step
    ramp = 80e-12 / 0.6
    source = np.fft.rfft(np.clip(time / ramp, 0, 1) - np.clip((time - 625e-12) / ramp, 0, 1))
    model = np.fft.irfft(source * model_s21(freq, nominal), count)
    exact = np.fft.irfft(source * distributed_s21(freq, scale, LENGTH), count)
    return np.abs(model - exact).max() / exact.max()


def main():
    text, scale, nominal = channel_text()
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT}")

    # compare with the distributed line
    freq = np.array([TARGET_FREQUENCY, 2 * TARGET_FREQUENCY])
    error = 20 * np.log10(np.abs(model_s21(freq, nominal) / distributed_s21(freq, scale, LENGTH)))
    print(f"netlist against distributed line: {error[0]:+.2f} dB at 800 MHz, "
          f"{error[1]:+.2f} dB at 1.6 GHz, pulse within "
          f"{100 * pulse_difference(scale, nominal):.1f}% of its peak")
    return 0


if __name__ == "__main__":
    sys.exit(main())

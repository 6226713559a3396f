"""Ring supply bench on stand-in cells with known answers"""

import cmath
import math
import pathlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring_supply.sp"
VDD = plain_ngspice.VDD
GRID_MHZ = [0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20, 40]

# Stand-in ring: frequency, gain at ctl in Hz/A, load at ctl in S and mirror current into ctl
F0 = 400e6
GAIN = 2.5e11
LOAD = 5e-3
MIRROR = 4e-3


def ring_cell(static=0.0, transient=0.0, tau=15e-9, clocked=True, starts=True):
    """A ring of ideal phases whose frequency integrates to its phase.

    The frequency is F0 + GAIN*LOAD*(v(ctl) - MIRROR/LOAD), times 1 + static*(vdd - VDD) +
    transient*hp, where hp is vdd through a high-pass of time constant tau. A ring that does not
    start holds still unless its supply was up at the operating point.
    """
    vc0 = MIRROR / LOAD
    hertz = f"({F0}+{GAIN * LOAD}*(v(ctl)-{vc0}))*(1+({static})*(v(vdd)-{VDD})+({transient})*v(hp))"
    hertz += "*u(v(vdd)-0.9*" + str(VDD) + ")"
    if not starts:
        hertz += "*u(v(alive)-0.5)"
    lines = [".subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3",
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd vss",
             f"Bmirror vdd ctl I = {MIRROR}",
             f"Rload ctl vss {1 / LOAD}",
             "Rbias i_ring vdd 10k",
             "Chp vdd hp 1p",
             f"Rhp hp vss {tau / 1e-12}",
             "Calive alive vss 1",
             "Ralive vdd alive 1",
             f"Bhertz gigahertz vss V = 1e-9*{hertz}",
             "Bphase vss phase I = v(gigahertz)*(time > 0)",
             "Cphase phase vss 1n",
             "Rphase phase vss 1e12"]

    # Clipped sines cross mid-rail where the sine crosses zero, and a still ring holds ph0 at vss
    for stage in range(8):
        lines.append(f"Bph{stage} ph{stage} vss V = {VDD}*max(0, min(1, 0.5+2*sin(2*{math.pi}*(v(phase)-{stage}/8)-{math.pi / 2})))")
    lines += [".ends ring", "", ".subckt clkbuf inp inn clk clkb vdd vss"]
    if clocked:
        lines += ["Rclk inp clk 10", "Rclkb inn clkb 10"]
    else:
        lines += ["Rclk clk vss 10", "Rclkb clkb vss 10"]
    lines.append(".ends clkbuf")
    return lines


def source_cells(rising=True, corner_hz=3e6, low=2e-5, high=4e-4, loop_pole_hz=10e6, offset=0.0):
    """Stand-in regulator and mirror with a known supply transfer and loop.

    The mirror's current into ctl is low*vdd plus high*vdd through a high-pass at corner_hz, or
    (low + high)*vdd through a low-pass there. i_ring follows ctl plus the gate through a low-pass
    at loop_pole_hz, and the regulator sinks 1 mS times i_ring - ctl + offset from its drive into
    100 kohm and a pole at 100 kHz. The gate's own 10 Mohm lowers both by 1%.
    """
    tau = 1 / (2 * math.pi * corner_hz)
    tau_loop = 1 / (2 * math.pi * loop_pole_hz)
    if rising:
        current = f"{low}*(v(vdd)-{VDD})+{high}*v(filtered)"
        filter_lines = ["Cfilter vdd filtered 1p", f"Rfilter filtered vss {tau / 1e-12}"]
    else:
        current = f"{low + high}*(v(filtered)-{VDD})"
        filter_lines = [f"Rfilter vdd filtered {tau / 1e-12}", "Cfilter filtered vss 1p"]
    return [".subckt ring_mirror ctl i_ring gate mid fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 vdd vss",
            *filter_lines,
            f"Bmirror vdd ctl I = {MIRROR}+{current}",
            "Ebuffer buffered vss gate vss 1",
            "Rgate_load gate vss 10meg",
            f"Rgate buffered lagged {tau_loop / 1e-12}",
            "Cgate lagged vss 1p",
            "Efollow i_ring vss vol = v(ctl)+v(lagged)",
            "Rmid mid vss 10k",
            ".ends ring_mirror", "",
            ".subckt ring_regulator i_ring ctl drive vdd vss",
            f"Bamp drive vss I = 1m*(v(i_ring)-v(ctl)+{offset})",
            "Rdrive drive vss 100k",
            f"Cdrive drive vss {1 / (2 * math.pi * 100e3 * 100e3)}",
            ".ends ring_regulator"]


def expected_pushing(f_hz, rising=True, corner_hz=3e6, low=2e-5, high=4e-4):
    """Pushing in %/V of the stand-in source part at a frequency."""
    ratio = 1j * f_hz / corner_hz
    if rising:
        current = low + high * ratio / (1 + ratio)
    else:
        current = (low + high) / (1 + ratio)
    return 100 * abs(current) * GAIN / F0


def expected_loop(loop_pole_hz):
    """Crossover in MHz and phase margin in degrees of the stand-in loop."""
    resistance = 1 / (1 / 100e3 + 1 / 10e6)
    capacitance = 1 / (2 * math.pi * 100e3 * 100e3)

    def loop(f):
        return 1e-3 * resistance / ((1 + 2j * math.pi * f * resistance * capacitance) * (1 + 1j * f / loop_pole_hz))

    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low / 1e6, 180 + math.degrees(cmath.phase(loop(low)))


# Deck runs: an overshoot with pushing rising to 10 MHz, an undershoot with pushing falling from
# 0.1 MHz and a slower loop, a clock that never toggles, and a ring that does not start with a
# source part held off the running level
RUNS = {
    "rising": {"ring": dict(static=0.02, transient=0.08), "source": dict(rising=True)},
    "falling": {"ring": dict(static=-0.03, transient=-0.06), "source": dict(rising=False, loop_pole_hz=2e6)},
    "untimed": {"ring": dict(clocked=False), "source": dict()},
    "stalled": {"ring": dict(static=0.02, starts=False), "source": dict(offset=0.05)},
}


def run_bench(folder, shapes):
    folder.mkdir(parents=True)
    cells = folder / "cells.spice"
    cells.write_text("\n".join(ring_cell(**shapes["ring"]) + [""] + source_cells(**shapes["source"])) + "\n")
    return plain_ngspice.run_bench(BENCH, folder, cells)


def pushing_lines(output):
    """The pushing grid as printed, frequency in MHz to %/V."""
    grid = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pushing":
            grid[float(words[1])] = float(words[2])
    return grid


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_supply")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_bench, folder / name, shapes) for name, shapes in RUNS.items()}
        return {name: job.result() for name, job in jobs.items()}


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_gain_load_and_static_pushing(runs, name):
    code, output = runs[name]
    values = plain_ngspice.figures(output)
    static = RUNS[name]["ring"]["static"]
    print(f"{name}: gain {values.get('ctl_gain_hz_per_a')}, load {values.get('ctl_load_ms')} mS, "
          f"static {values.get('vdd_sensitivity_pct_per_v')} %/V, f_run {values.get('f_run_mhz')} MHz")
    assert code == 0, output[-2000:]
    assert values["measure_failures"] == 0
    assert values["f_run_mhz"] == pytest.approx(F0 / 1e6, rel=1e-3)
    assert values["ctl_gain_hz_per_a"] == pytest.approx(GAIN, rel=0.01)
    assert values["ctl_load_ms"] == pytest.approx(LOAD * 1e3, rel=0.01)
    assert values["vdd_sensitivity_pct_per_v"] == pytest.approx(100 * static, abs=0.05)


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_step_keeps_the_sign_of_its_peak(runs, name):
    _, output = runs[name]
    values = plain_ngspice.figures(output)
    static = RUNS[name]["ring"]["static"]
    transient = RUNS[name]["ring"]["transient"]
    print(f"{name}: peak {values.get('step_peak_pct')} %, settled {values.get('step_settled_pct')} %, "
          f"settle {values.get('step_settle_ns')} ns")

    # A 10 mV step, read over whole periods that start after it
    settled = static
    assert values["step_settled_pct"] == pytest.approx(settled, abs=0.004)
    peak = values["step_peak_pct"]
    assert math.copysign(1, peak) == math.copysign(1, static + transient)
    assert static + 0.75 * transient <= peak <= static + transient or static + transient <= peak <= static + 0.75 * transient
    assert values["step_settle_ns"] == pytest.approx(15 * math.log(10), abs=3)


def test_startup_waits_for_the_supply_and_the_transient(runs):
    _, output = runs["rising"]
    values = plain_ngspice.figures(output)

    # Running from 18 ns, when vdd passes 0.9 of its level, and inside 1% once 0.08 times the
    # high-passed ramp has decayed below 0.01
    ramp_end = 20.0
    level_at_end = VDD * 15 / ramp_end * (1 - math.exp(-ramp_end / 15))
    expected = ramp_end + 15 * math.log(0.08 * level_at_end / 0.01)
    print(f"rising: startup_ns {values.get('startup_ns')}, expected about {expected:.1f}")
    assert values["startup_ns"] == pytest.approx(expected, abs=3)


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_pushing_grid_and_its_largest_value(runs, name):
    _, output = runs[name]
    values = plain_ngspice.figures(output)
    rising = RUNS[name]["source"]["rising"]
    grid = pushing_lines(output)
    print(f"{name}: grid {grid}, supply_pushing_pct_per_v {values.get('supply_pushing_pct_per_v')}")
    assert sorted(grid) == GRID_MHZ
    for f_mhz, pushing in grid.items():
        assert pushing == pytest.approx(expected_pushing(f_mhz * 1e6, rising), rel=0.01)
    largest = max(expected_pushing(f_mhz * 1e6, rising) for f_mhz in GRID_MHZ if f_mhz <= 10)
    assert values["supply_pushing_pct_per_v"] == pytest.approx(largest, rel=0.01)


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_loop_crossover_and_margin(runs, name):
    _, output = runs[name]
    values = plain_ngspice.figures(output)
    crossover, margin = expected_loop(RUNS[name]["source"].get("loop_pole_hz", 10e6))
    print(f"{name}: expected {crossover:.3f} MHz and {margin:.2f} degrees, read "
          f"{values.get('regulator_crossover_mhz')} MHz and {values.get('regulator_phase_margin_deg')} degrees")
    assert values["regulator_crossover_mhz"] == pytest.approx(crossover, rel=0.02)
    assert values["regulator_phase_margin_deg"] == pytest.approx(margin, abs=1)


def test_untimed_ring_fails_every_figure(runs):
    _, output = runs["untimed"]
    values = plain_ngspice.figures(output)
    print(f"untimed: measure_failures {values.get('measure_failures')}")
    assert values["measure_failures"] >= 9
    assert values["supply_pushing_pct_per_v"] == 1e3
    assert values["regulator_phase_margin_deg"] == -180
    assert values["startup_ns"] == 1e4
    assert values["step_peak_pct"] == 1e3
    assert values["vdd_sensitivity_pct_per_v"] == 1e3


def test_stalled_start_and_offset_source_fail(runs):
    _, output = runs["stalled"]
    values = plain_ngspice.figures(output)
    print(f"stalled: measure_failures {values.get('measure_failures')}, startup_ns {values.get('startup_ns')}")
    assert values["startup_ns"] == 1e4
    assert "source part not at the running level" in output
    assert values["supply_pushing_pct_per_v"] == 1e3
    assert values["regulator_phase_margin_deg"] == -180
    assert values["measure_failures"] == 3

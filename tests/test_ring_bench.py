"""Ring bench plate margin, fine steps, fine cover, rails, carry and device figures on a stand-in ring"""

import math
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
STRESS = ROOT / "benches" / "ring_stress.py"
VDD = plain_ngspice.VDD
PLATE_PASSES = 57
PLATES = [(stage, bit) for stage in range(8) for bit in range(4)]

# Code selectors, 1 at exactly one code and 0 elsewhere
BAND_PINS = [f"v(band{bit})/{VDD}" for bit in range(4)]
FINE_PINS = [f"v(fine{bit})/{VDD}" for bit in range(9)]


def selector(pins, code):
    """Product of the pins that is 1 at exactly this code."""
    return "*".join(pin if (code >> bit) & 1 else f"(1-{pin})" for bit, pin in enumerate(pins))


TOP_CODE = selector(BAND_PINS, 15) + "*" + selector(FINE_PINS, 511)
BOTTOM_CODE = selector(BAND_PINS, 0) + "*" + selector(FINE_PINS, 0)
MIDDLE_CODE = selector(BAND_PINS, 8) + "*" + selector(FINE_PINS, 224)

# Band and fine codes as numbers, and the lower code of each step pair that the bench reads at band 8
BAND_CODE = "(" + "+".join(f"{2**bit}*{pin}" for bit, pin in enumerate(BAND_PINS)) + ")"
FINE_CODE = "(" + "+".join(f"{2**bit}*{pin}" for bit, pin in enumerate(FINE_PINS)) + ")"
STEP_PAIRS = [0, 127, 255, 383, 510]

# Stand-in band step, and the temperatures of the plain run and of its other end
BAND_STEP = 0.04
CTL = 1.25
TEMP_HERE = 27
TEMP_OTHER = 105
COVER_BANDS = [0, 8, 15]

# Fine carry of the bench, the UI that its phase hit is counted in, and the change at which its band
# change passes switch
CARRY_LOW = 255
CARRY_AT = 20e-9
CARRY_EDGES = 12
UI = 625e-12
CHANGE_AT = 8e-9


def frequency(code, jumps=()):
    """Stand-in frequency of band 8 in Hz at a fine code, 0.1% of 400 MHz a code plus a jump from each given code on."""
    return 400e6 * (1 + 0.001 * code + sum(size for at, size in jumps if code >= at))


def stand_in(plates, clocked=True, jumps=(), stop=None, slopes=None, lost=None,
             inverters=None, phase_terms=None, devices=(), carry_lost=False):
    """A ring of ideal phases at the codes' frequency whose plates follow the given expressions.

    The frequency grows by BAND_STEP in ln a band and by exp(slope*(T - 27)) with the temperature,
    with the slope of each band given in slopes. A lost (band, fine) stops the ring at the other
    temperature end only.
    """
    lines = [".subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3",
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ctl i_ring vdd vss"]

    # Frequency in Hz, zero at the stopped code
    jump_terms = "".join(f"+({size})*u({FINE_CODE}-{at - 0.5})" for at, size in jumps)
    hertz = f"400e6*(1+0.001*{FINE_CODE}{jump_terms})*exp({BAND_STEP}*({BAND_CODE}-8))"
    if slopes:
        slope = "+".join(f"({value})*{selector(BAND_PINS, band)}" for band, value in slopes.items())
        hertz += f"*exp(({slope})*(temper-{TEMP_HERE}))"
    if stop is not None:
        hertz += f"*(1-u({FINE_CODE}-{stop - 0.5})*u({stop + 0.5}-{FINE_CODE}))"
    if lost is not None:
        band, fine = lost
        hertz += f"*(1-{selector(BAND_PINS, band)}*{selector(FINE_PINS, fine)}*u(temper-{TEMP_HERE + 1}))"
    if carry_lost:
        hertz += f"*(1-{selector(FINE_PINS, CARRY_LOW + 1)}*u(time-{CARRY_AT + 5e-9}))"

    # Clipped sines cross mid-rail where the sine crosses zero, and a stopped ring holds ph0 at vss
    # The frequency is worked out once, in GHz on its own node, for the eight phases to share.
    lines.append(f"Bhertz gigahertz vss V = 1e-9*{hertz}")
    for stage in range(8):
        phase = f"2*{math.pi}*(1e9*v(gigahertz)*time-{stage}/8)-{math.pi / 2}"
        term = (phase_terms or {}).get(stage, "0")
        lines.append(f"Bph{stage} ph{stage} vss V = {VDD}*max(0, min(1, 0.5+2*sin({phase})))+({term})")
    for (stage, bit), level in plates.items():
        lines.append(f"Bplate{stage}_{bit} bottom{stage}_{bit} vss V = {level}")
    for name, level in (inverters or inverters_with()).items():
        lines.append(f"B{name} {name} vss V = {level}")
    lines += list(devices)
    lines += [f"Vctl ctl vss {CTL}", "Rbias i_ring vdd 10k", ".ends ring", "",
              ".subckt clkbuf inp inn clk clkb vdd vss"]
    if clocked:
        lines += ["Rclk inp clk 10", "Rclkb inn clkb 10"]
    else:
        lines += ["Rclk clk vss 10", "Rclkb clkb vss 10"]
    lines.append(".ends clkbuf")
    return "\n".join(lines) + "\n"


def plates_with(*changes):
    """Plates that swing 0.3 to 0.7 V with their phase, with a term added to some."""
    plates = {(stage, bit): f"0.3+0.4*v(ph{stage})/{VDD}" for stage, bit in PLATES}
    for (stage, bit), term in changes:
        plates[(stage, bit)] += f"+({term})"
    return plates


def inverters_with(*changes, missing=()):
    """Band inverters at vss or vdd and hold gate inverters at vss or ctl against their band pins, plus terms."""
    levels = {f"band_n{bit}": f"{VDD}-v(band{bit})" for bit in range(4)}
    levels |= {f"gate_n{bit}": f"{CTL}*(1-v(band{bit})/{VDD})" for bit in range(4)}
    for name, term in changes:
        levels[name] += f"+({term})"
    return {name: level for name, level in levels.items() if name not in missing}


def run_bench(folder, cells_text):
    """Run benches/ring.sp at tt on the stand-in cells and its device check after it.

    Returns ngspice's exit code and the output of both, as signoff reads a deck and its post script.
    """
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text)
    code, output = plain_ngspice.run_bench(BENCH, folder, folder / "cells.spice")
    post = subprocess.run([sys.executable, str(STRESS), BENCH.name], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    print(f"device check ended with {post.returncode} in {folder}", flush=True)
    return code, output + post.stdout + post.stderr


# Plate levels: the worst plate near each rail in turn, below the rail at a static code and late
# in a band change, and a missing plate
PLATE_SHAPES = {
    # 45 mV above vss at the top code on a late plate, 80 mV under vdd at band 0 on an early one
    "low_late": plates_with(((5, 2), f"-0.255*{TOP_CODE}"), ((2, 3), f"{VDD - 0.08 - 0.7}*{BOTTOM_CODE}")),
    # The same distances on the other rail and the other plate
    "high_early": plates_with(((2, 3), f"{VDD - 0.045 - 0.7}*{BOTTOM_CODE}"), ((5, 2), f"-0.22*{TOP_CODE}")),
    # 30 mV below vss, at band 8 and fine code 224 only
    "below_rail": plates_with(((7, 0), f"-0.33*{MIDDLE_CODE}")),
    # 30 mV below vss late in the change from band 0 to band 15 only, the last 2 ns of its window
    "change_dip": plates_with(((3, 1), f"-0.33*{selector(BAND_PINS, 15)}*u(time-36n)")),
    "missing": {plate: level for plate, level in plates_with().items() if plate != (7, 3)},
    # At -0.2 V from 9 to 20 ns of the change from band 0 to band 15, back at 12 ns after the change
    "recovering": plates_with(((0, 3), f"-(0.5+0.4*v(ph0)/{VDD})*{selector(BAND_PINS, 15)}*u(time-9n)*u(20n-time)")),
}
RECOVERY_NS = 12.0

# Fine steps with one step larger than the rest, first and then last, a falling step and a stopped code
STEPS = {
    "first_largest": {"jumps": ((1, 0.0008), (511, -0.0004))},
    "last_largest": {"jumps": ((1, -0.0004), (511, 0.0008))},
    "falling": {"jumps": ((128, -0.0015), (CARRY_LOW + 1, -0.003))},
    "stopped": {"stop": 384},
}

# Temperature slopes by band: none, a rise and a fall, and one band moving twice as far, first and then last
COVERS = {
    "cover_flat": {},
    "cover_rising": {0: 0.0012, 8: 0.0012, 15: 0.0012},
    "cover_falling": {0: -0.0012, 8: -0.0012, 15: -0.0012},
    "cover_first_worst": {0: 0.0012, 8: 0.0006, 15: 0.0006},
    "cover_last_worst": {0: 0.0006, 8: 0.0006, 15: 0.0012},
}

# Rail excursions, on outputs whose plates no plate shape moves: the worst output below vss first and
# above ctl last, the worst band inverter above vdd first and the worst hold gate inverter below vss
# last, and a missing inverter
RAILS = {
    "phase_below_first": {"phase_terms": {1: f"-0.025*{BOTTOM_CODE}", 7: f"{CTL - VDD + 0.010}*{TOP_CODE}"}},
    "phase_above_last": {"phase_terms": {1: f"-0.010*{BOTTOM_CODE}", 7: f"{CTL - VDD + 0.025}*{TOP_CODE}"}},
    "band_above_first": {"inverters": inverters_with(("band_n1", f"0.012*{MIDDLE_CODE}"),
                                                     ("gate_n2", f"-0.008*{TOP_CODE}"))},
    "gate_below_last": {"inverters": inverters_with(("band_n1", f"0.008*{MIDDLE_CODE}"),
                                                    ("gate_n2", f"-0.012*{TOP_CODE}"))},
    "inverter_missing": {"inverters": inverters_with(missing=("gate_n3",))},
}
RAIL_ANSWERS = {
    "phase_below_first": ("phase_overshoot_mv", 25.0, "ph1 in pass 0"),
    "phase_above_last": ("phase_overshoot_mv", 25.0, "ph7 in pass 31"),
    "band_above_first": ("band_overshoot_mv", 12.0, "xring.band_n1 above vdd"),
    "gate_below_last": ("band_overshoot_mv", 12.0, "xring.gate_n2 below vss in pass 31"),
}

# Devices of the ring: the higher pair on a node at 1.45 V at the top code, first and then last, and
# a band switch whose gate goes 1.5 V high 22 ns after the change from band 0 to band 15
STRESS_HIGH = 1.45
STRESS_LOW = 1.30


def stress_devices(first, second):
    """Two NMOS devices whose drain and gate sit on nodes rising to the given levels at the top and bottom codes."""
    return {"devices": ("Xstress_a stress_a vss vss vss sg13_lv_nmos w=0.15u l=0.13u",
                        f"Bstress_a stress_a vss V = 0.3+{first - 0.3}*{TOP_CODE}",
                        "Xstress_b vss stress_b vss vss sg13_lv_nmos w=0.15u l=0.13u",
                        f"Bstress_b stress_b vss V = 0.3+{second - 0.3}*{BOTTOM_CODE}")}


DEVICES = {
    "stress_first": stress_devices(STRESS_HIGH, STRESS_LOW),
    "stress_last": stress_devices(STRESS_LOW, STRESS_HIGH),
    "switch": {"devices": ("Xswitch_probe bottom0_3 band_n3 bottom4_3 vss sg13_lv_nmos w=1u l=0.13u",),
               "inverters": inverters_with(("band_n3", f"1.5*{selector(BAND_PINS, 15)}*u(time-30n)"))},
}
DEVICE_ANSWERS = {
    "stress_first": (STRESS_HIGH, "xring.xstress_a", "in pass 31"),
    "stress_last": (STRESS_HIGH, "xring.xstress_b", "in pass 0"),
    "switch": (1.2, "xring.xswitch_probe", "in pass 51"),
}

# Deck runs, each checking the shapes that leave the others' figures alone
# Plates are read apart from the frequencies, the steps at the deck's own temperature and the
# cover at both ends, so one run can carry a plate shape, a step shape and a cover shape. A lost
# measure fails every frequency figure, so a run that loses one carries no cover shape.
RUNS = {
    "low_late": {"plates": "low_late", "steps": "first_largest", "cover": "cover_rising",
                 "rails": "phase_below_first", "devices": "stress_first"},
    "high_early": {"plates": "high_early", "steps": "last_largest", "cover": "cover_falling",
                   "rails": "phase_above_last", "devices": "stress_last"},
    "below_rail": {"plates": "below_rail", "steps": "falling", "cover": "cover_first_worst",
                   "rails": "band_above_first"},
    "change_dip": {"plates": "change_dip", "cover": "cover_last_worst", "rails": "gate_below_last"},
    "missing": {"plates": "missing", "cover": "cover_flat", "rails": "inverter_missing"},
    "untimed": {"clocked": False},
    "stopped": {"plates": "recovering", "steps": "stopped", "devices": "switch"},
    "cover_lost": {"slopes": "cover_rising", "lost": (15, 224), "carry_lost": True},
}


def run_of(name, key):
    """The run that carries the named shape under key."""
    matches = [run for run, shapes in RUNS.items() if shapes.get(key) == name]
    assert len(matches) == 1, f"{name} is carried by {matches}"
    return matches[0]


def variant(shapes):
    """The stand-in cells of one run."""
    plates = PLATE_SHAPES[shapes["plates"]] if "plates" in shapes else plates_with()
    extras = RAILS.get(shapes.get("rails"), {}) | DEVICES.get(shapes.get("devices"), {})
    return stand_in(plates,
                    clocked=shapes.get("clocked", True),
                    slopes=COVERS.get(shapes.get("cover", shapes.get("slopes")), {}) or None,
                    lost=shapes.get("lost"),
                    carry_lost=shapes.get("carry_lost", False),
                    **extras,
                    **STEPS.get(shapes.get("steps"), {}))


def run_jumps(run):
    """Fine-code jumps of the stand-in of a run."""
    return STEPS.get(RUNS[run].get("steps"), {}).get("jumps", ())


def expected_steps(jumps):
    """Each step of the bench's pairs in percent of the lower code's frequency."""
    return [100 * (frequency(low + 1, jumps) / frequency(low, jumps) - 1) for low in STEP_PAIRS]


def expected_cover(slopes, jumps=()):
    """Least cover in percent over bands 0, 8 and 15, with the code moving against the ring's move."""
    up = 100 * math.log(frequency(511, jumps) / frequency(224, jumps))
    down = 100 * math.log(frequency(224, jumps) / frequency(0, jumps))
    half_step = 50 * BAND_STEP
    covers = []
    for band in COVER_BANDS:
        move = 100 * slopes.get(band, 0) * (TEMP_OTHER - TEMP_HERE)
        covers.append(min(down - half_step - max(move, 0), up - half_step - max(-move, 0)))
    return min(covers)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_bench")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_bench, folder / name, variant(shapes)) for name, shapes in RUNS.items()}
        return {name: job.result() for name, job in jobs.items()}


@pytest.mark.parametrize("name", ["low_late", "high_early"])
def test_margin_takes_the_nearer_rail_of_the_worst_plate(runs, name):
    code, output = runs[run_of(name, "plates")]
    values = plain_ngspice.figures(output)
    print(f"{name}: plate_margin_mv = {values.get('plate_margin_mv')}")
    assert code == 0, output[-2000:]
    assert "plate_failures" not in values
    assert values["plate_margin_mv"] == pytest.approx(45.0, abs=0.5)


def test_margin_goes_negative_below_the_rail(runs):
    code, output = runs[run_of("below_rail", "plates")]
    values = plain_ngspice.figures(output)
    print(f"below_rail: plate_margin_mv = {values.get('plate_margin_mv')}")
    assert code == 0, output[-2000:]
    assert values["plate_margin_mv"] == pytest.approx(-30.0, abs=0.5)


def test_missing_plate_withholds_the_margin(runs):
    _, output = runs[run_of("missing", "plates")]
    values = plain_ngspice.figures(output)
    print(f"missing: plate_failures = {values.get('plate_failures')}")
    assert "plate_margin_mv" not in values
    assert values["plate_failures"] == PLATE_PASSES


def test_untimed_runs_withhold_the_margin(runs):
    _, output = runs["untimed"]
    values = plain_ngspice.figures(output)
    print(f"untimed: plate_failures = {values.get('plate_failures')}")
    assert "plate_margin_mv" not in values
    assert values["plate_failures"] == PLATE_PASSES * len(PLATES)


@pytest.mark.parametrize("name", ["first_largest", "last_largest"])
def test_steps_take_the_largest_and_smallest_pair(runs, name):
    code, output = runs[run_of(name, "steps")]
    values = plain_ngspice.figures(output)
    steps = expected_steps(**STEPS[name])
    print(f"{name}: expected steps {['%.4f' % step for step in steps]}, "
          f"read max {values.get('fine_step_max_pct')} min {values.get('fine_step_min_pct')}")
    assert code == 0, output[-2000:]
    assert values["measure_failures"] == 0
    assert values["fine_step_max_pct"] == pytest.approx(max(steps), abs=0.002)
    assert values["fine_step_min_pct"] == pytest.approx(min(steps), abs=0.002)


def test_mean_lsb_spans_the_whole_code(runs):
    _, output = runs[run_of("first_largest", "steps")]
    values = plain_ngspice.figures(output)
    jumps = STEPS["first_largest"]["jumps"]
    lsb = 100 * ((frequency(511, jumps) / frequency(0, jumps)) ** (1 / 511) - 1)
    print(f"first_largest: expected fine_lsb_pct {lsb:.5f}, read {values.get('fine_lsb_pct')}")
    assert values["fine_lsb_pct"] == pytest.approx(lsb, abs=0.0005)


def test_falling_step_fails_the_largest_step(runs):
    code, output = runs[run_of("falling", "steps")]
    values = plain_ngspice.figures(output)
    falling = min(expected_steps(**STEPS["falling"]))
    print(f"falling: expected min {falling:.4f}, read max {values.get('fine_step_max_pct')} "
          f"min {values.get('fine_step_min_pct')}")
    assert code == 0, output[-2000:]
    assert falling < 0
    assert values["fine_step_max_pct"] == 100
    assert values["fine_step_min_pct"] == pytest.approx(falling, abs=0.002)


def test_stopped_code_fails_its_pair(runs):
    _, output = runs[run_of("stopped", "steps")]
    values = plain_ngspice.figures(output)
    print(f"stopped: measure_failures {values.get('measure_failures')}, "
          f"max {values.get('fine_step_max_pct')} min {values.get('fine_step_min_pct')}")
    assert "measure failed at band 8 fine 384" in output
    assert values["measure_failures"] == 1
    assert values["fine_step_max_pct"] == 100
    assert values["fine_step_min_pct"] == -100


def test_change_pass_reads_to_the_end_of_its_window(runs):
    code, output = runs[run_of("change_dip", "plates")]
    values = plain_ngspice.figures(output)
    print(f"change_dip: plate_margin_mv = {values.get('plate_margin_mv')}")
    assert code == 0, output[-2000:]
    assert values["plate_margin_mv"] == pytest.approx(-30.0, abs=0.5)


@pytest.mark.parametrize("name", list(COVERS))
def test_cover_takes_the_move_against_the_side_it_needs(runs, name):
    run = run_of(name, "cover")
    code, output = runs[run]
    values = plain_ngspice.figures(output)
    cover = expected_cover(COVERS[name], run_jumps(run))
    print(f"{name}: expected fine_cover_min_pct {cover:.3f}, read {values.get('fine_cover_min_pct')}")
    assert code == 0, output[-2000:]
    assert values["measure_failures"] == 0
    assert values["fine_cover_min_pct"] == pytest.approx(cover, abs=0.05)


def test_lost_cover_measure_fails_the_cover(runs):
    _, output = runs["cover_lost"]
    values = plain_ngspice.figures(output)
    print(f"cover_lost: measure_failures {values.get('measure_failures')}, "
          f"fine_cover_min_pct {values.get('fine_cover_min_pct')}")
    assert values["measure_failures"] == 1
    assert values["fine_cover_min_pct"] == -100


def expected_carry(jumps):
    """Frequency hit in percent and phase hit in UI of the stand-in's carry, read as the bench reads them.

    The stand-in's phase is its frequency times the time, so it jumps at the step by the frequency
    change times the time of the step, and its edges lie where that phase passes a whole period.
    """
    before, after = frequency(CARRY_LOW, jumps), frequency(CARRY_LOW + 1, jumps)
    start = CARRY_AT - 2.5 / before

    def edges(stepped):
        found = []
        cycle = 0
        while len(found) < CARRY_EDGES:
            time = (cycle + 0.25) / before
            if stepped and time > CARRY_AT:
                time = (cycle + 0.25) / after
            if time > start:
                found.append(time)
            cycle += 1
        return found

    held, moved = edges(False), edges(True)
    step = (held[-1] - held[-7]) / (moved[-1] - moved[-7]) - 1
    hit = 0.0
    lag = 0.0
    for index in range(1, CARRY_EDGES):
        if held[index] > CARRY_AT:
            deviation = 100 * ((held[index] - held[index - 1]) / (moved[index] - moved[index - 1]) / (1 + step) - 1)
            if abs(deviation) > abs(hit):
                hit = deviation
            lag = moved[index] - held[index] + step * (held[index] - CARRY_AT)
    return hit, lag / UI


@pytest.mark.parametrize("name", list(RAIL_ANSWERS))
def test_rails_take_the_worst_node_against_its_own_rail(runs, name):
    code, output = runs[run_of(name, "rails")]
    values = plain_ngspice.figures(output)
    figure, answer, where = RAIL_ANSWERS[name]
    print(f"{name}: {figure} = {values.get(figure)}, expected {answer} at {where}")
    assert code == 0, output[-2000:]
    assert "rail_failures" not in values
    assert values[figure] == pytest.approx(answer, abs=0.2)
    assert where in output


def test_missing_inverter_withholds_the_rails(runs):
    _, output = runs[run_of("inverter_missing", "rails")]
    values = plain_ngspice.figures(output)
    print(f"inverter_missing: rail_failures = {values.get('rail_failures')}")
    assert "phase_overshoot_mv" not in values
    assert "band_overshoot_mv" not in values
    assert values["rail_failures"] == PLATE_PASSES


@pytest.mark.parametrize("run", ["low_late", "below_rail"])
def test_carry_hits_follow_the_stand_in_phase_jump(runs, run):
    code, output = runs[run]
    values = plain_ngspice.figures(output)
    hit, phase = expected_carry(run_jumps(run))
    print(f"{run}: expected carry_freq_hit_pct {hit:.4f} carry_phase_hit_ui {phase:.5f}, read "
          f"{values.get('carry_freq_hit_pct')} {values.get('carry_phase_hit_ui')}")
    assert code == 0, output[-2000:]
    assert "carry_failures" not in values
    assert values["carry_freq_hit_pct"] == pytest.approx(hit, abs=0.01)
    assert values["carry_phase_hit_ui"] == pytest.approx(phase, abs=0.0005)


def test_carry_signs_follow_the_step(runs):
    _, rising = runs["low_late"]
    _, falling = runs["below_rail"]
    rising, falling = plain_ngspice.figures(rising), plain_ngspice.figures(falling)

    # A faster code makes the phase lead the held run, so the lag against the ideal step is negative
    assert rising["carry_phase_hit_ui"] < 0 < rising["carry_freq_hit_pct"]
    assert falling["carry_phase_hit_ui"] > 0 > falling["carry_freq_hit_pct"]


def test_lost_carry_withholds_its_figures(runs):
    _, output = runs["cover_lost"]
    values = plain_ngspice.figures(output)
    print(f"cover_lost: carry_failures = {values.get('carry_failures')}")
    assert "carry_freq_hit_pct" not in values
    assert "carry_phase_hit_ui" not in values
    assert values["carry_failures"] == 1


@pytest.mark.parametrize("name", list(DEVICE_ANSWERS))
def test_terminal_pair_finds_the_highest_device(runs, name):
    _, output = runs[run_of(name, "devices")]
    values = plain_ngspice.figures(output)
    answer, device, where = DEVICE_ANSWERS[name]
    line = next((line for line in output.splitlines() if line.startswith("highest terminal pair")), "")
    print(f"{name}: terminal_pair_max_v = {values.get('terminal_pair_max_v')}, expected {answer} on {device}; {line}")
    assert "terminal_pair_failures" not in values
    assert values["terminal_pair_max_v"] == pytest.approx(answer, abs=0.002)
    assert f" of {device} (" in line and where in line


def test_plate_probe_reads_recovery_pair_and_charge(runs):
    _, output = runs[run_of("recovering", "plates")]
    values = plain_ngspice.figures(output)
    print(f"recovering: plate_recovery_ns = {values.get('plate_recovery_ns')}, plate_pair_max_v = "
          f"{values.get('plate_pair_max_v')}, plate_bulk_charge_fc = {values.get('plate_bulk_charge_fc')}")
    assert "plate_probe_failures" not in values
    assert values["plate_recovery_ns"] == pytest.approx(RECOVERY_NS, abs=0.05)
    assert values["plate_pair_max_v"] == pytest.approx(1.2, abs=0.002)
    assert "of xring.xswitch_probe (" in output

    # Only the junctions of one small switch carry bulk charge, a few fC at most
    assert math.isfinite(values["plate_bulk_charge_fc"])
    assert abs(values["plate_bulk_charge_fc"]) < 10


def test_ring_without_devices_withholds_device_figures(runs):
    _, output = runs[run_of("change_dip", "plates")]
    values = plain_ngspice.figures(output)
    print(f"change_dip: terminal_pair_failures = {values.get('terminal_pair_failures')}, "
          f"plate_probe_failures = {values.get('plate_probe_failures')}")
    assert "terminal_pair_max_v" not in values
    assert "plate_bulk_charge_fc" not in values
    assert values["terminal_pair_failures"] == 1
    assert values["plate_probe_failures"] == 1


# Device check pieces on synthetic data, no simulation
sys.path.insert(0, str(ROOT / "benches"))
import ring_stress  # noqa: E402

import numpy as np  # noqa: E402


def write_raw(path, names, columns):
    """A binary raw file as ngspice writes it, for real data."""
    data = np.column_stack(columns).astype("<f8")
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


CELLS = """* synthetic ring
.subckt ring a b vdd vss
Xone a b mid vss sg13_lv_nmos w=1u l=0.13u $ a comment
+ ng=1
Xpair mid a vdd pair
.ends ring
.subckt pair x y vdd
Xtwo x y vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pair
"""
DECK = "title\nXring na nb vdd_ring 0 ring\n.end\n"


def test_devices_are_found_through_nested_cells():
    devices = ring_stress.ring_devices(CELLS, DECK)
    nets = {device.name: device.nets for device in devices}
    print(f"devices: {nets}")
    assert nets == {"xring.xone": {"d": "na", "g": "nb", "s": "xring.mid", "b": "0"},
                    "xring.xpair.xtwo": {"d": "xring.mid", "g": "na", "s": "vdd_ring", "b": "vdd_ring"}}


def test_missing_ring_fails():
    with pytest.raises(ring_stress.StressError):
        ring_stress.ring_devices(CELLS, "title\nXother na nb vdd 0 pair\n.end\n")


@pytest.mark.parametrize("order", [(1.3, 0.9), (0.9, 1.3)])
def test_worst_pair_takes_the_higher_device_in_both_orders(order):
    time = np.linspace(0, 1e-9, 11)
    devices = [ring_stress.Device("xring.xfirst", "sg13_lv_nmos", ["n1", "0", "0", "0"]),
               ring_stress.Device("xring.xsecond", "sg13_lv_nmos", ["0", "n2", "0", "0"])]
    waves = {"0": np.zeros(11), "n1": order[0] * np.sin(np.pi * time / 1e-9), "n2": -order[1] * np.ones(11)}
    volts, device, pair, _ = ring_stress.worst_pair(devices, time, waves)
    print(f"order {order}: {volts} {pair} of {device.name}")
    assert volts == pytest.approx(max(order))
    assert device.name == ("xring.xfirst" if order[0] > order[1] else "xring.xsecond")
    assert pair == ("vgd" if order[0] > order[1] else "vgs")


@pytest.mark.parametrize("order", [(14e-9, 20e-9), (20e-9, 14e-9)])
def test_recovery_waits_for_the_last_plate(order):
    time = np.linspace(0, 50e-9, 5001)
    plates = [np.where(time < back, -0.3, 0.2) for back in order]
    recovered = ring_stress.recovery(time, plates, 8e-9)
    print(f"order {order}: recovery {recovered}")
    assert recovered == pytest.approx(12e-9, abs=0.02e-9)


def test_plate_still_low_at_the_end_gives_no_recovery():
    time = np.linspace(0, 50e-9, 501)
    assert ring_stress.recovery(time, [np.zeros(501), np.where(time < 49.99e-9, 0.2, -0.3)], 8e-9) is None


def test_charge_integrates_from_the_change():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 8e-9, 1e-3, 2e-6)
    print(f"charge {ring_stress.charge(time, current, 8e-9)}")
    assert ring_stress.charge(time, current, 8e-9) == pytest.approx(64e-15, rel=1e-3)


def test_probe_leads_only_the_switch_bulks_through_a_source():
    cells = ".subckt ring p q band vss\nXswitch p band q vss sg13_lv_nmos w=3u l=0.13u\n" \
            "Xhold p band q vss sg13_lv_pmos w=1u l=1u\n.ends ring\n"
    switch = ring_stress.Device("xring.xswitch", "sg13_lv_nmos", ["p", "band", "q", "0"])
    text, probes = ring_stress.probe_cells(cells, [switch])
    print(text)
    assert "xswitch p band q probe_bulk0 sg13_lv_nmos w=3u l=0.13u" in text
    assert "xhold p band q vss sg13_lv_pmos w=1u l=1u" in text
    assert "vprobe_bulk0 probe_bulk0 vss 0" in text
    assert probes == ["i(v.xring.vprobe_bulk0)"]


def test_missing_and_garbled_passes_withhold_the_pair(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    time = np.linspace(0, 2e-9, 21)
    names = ["time", "v(na)", "v(nb)", "v(xring.mid)", "v(vdd_ring)"]
    levels = [time, 0.5 * np.ones(21), np.ones(21), np.zeros(21), 1.2 * np.ones(21)]
    write_raw(tmp_path / "ring_pass_0.raw", names, levels)
    (tmp_path / "ring_pass_1.raw").write_bytes(b"Title: cut\nBinary:\n")
    log = "\n".join([f"device pass {number} from 1e-09 s in ring_pass_{number}.raw" for number in range(3)])
    (tmp_path / "run.log").write_text(log + "\ndevice passes written: 3\n")
    result = subprocess.run([sys.executable, str(STRESS)], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout + result.stderr)
    values = plain_ngspice.figures(result.stdout)
    assert "terminal_pair_max_v" not in values
    assert values["terminal_pair_failures"] == 2
    assert values["plate_probe_failures"] == 1
    assert not list(tmp_path.glob("ring_pass_*.raw"))


def test_one_pass_gives_its_highest_pair(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    time = np.linspace(0, 2e-9, 21)
    names = ["time", "v(na)", "v(nb)", "v(xring.mid)", "v(vdd_ring)"]
    mid = np.where(time > 1.5e-9, -0.25, 0.0)
    write_raw(tmp_path / "ring_pass_4.raw", names, [time, 0.5 * np.ones(21), np.ones(21), mid, 1.2 * np.ones(21)])
    (tmp_path / "run.log").write_text("device pass 4 from 1e-09 s in ring_pass_4.raw\ndevice passes written: 1\n")
    result = subprocess.run([sys.executable, str(STRESS)], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout + result.stderr)
    values = plain_ngspice.figures(result.stdout)

    # The pmos sees vdd_ring against a drain 0.25 V below vss, 1.45 V from drain to source
    assert values["terminal_pair_max_v"] == pytest.approx(1.45)
    assert "|vds| of xring.xpair.xtwo" in result.stdout

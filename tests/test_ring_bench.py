"""Ring bench plate margin, fine steps and fine cover on a stand-in ring"""

import math
import pathlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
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
TEMP_HERE = 27
TEMP_OTHER = 105
COVER_BANDS = [0, 8, 15]


def frequency(code, jumps=()):
    """Stand-in frequency of band 8 in Hz at a fine code, 0.1% of 400 MHz a code plus a jump from each given code on."""
    return 400e6 * (1 + 0.001 * code + sum(size for at, size in jumps if code >= at))


def stand_in(plates, clocked=True, jumps=(), stop=None, slopes=None, lost=None):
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

    # Clipped sines cross mid-rail where the sine crosses zero, and a stopped ring holds ph0 at vss
    # The frequency is worked out once, in GHz on its own node, for the eight phases to share.
    lines.append(f"Bhertz gigahertz vss V = 1e-9*{hertz}")
    for stage in range(8):
        phase = f"2*{math.pi}*(1e9*v(gigahertz)*time-{stage}/8)-{math.pi / 2}"
        lines.append(f"Bph{stage} ph{stage} vss V = {VDD}*max(0, min(1, 0.5+2*sin({phase})))")
    for (stage, bit), level in plates.items():
        lines.append(f"Bplate{stage}_{bit} bottom{stage}_{bit} vss V = {level}")
    lines += ["Rctl ctl vss 1k", "Rbias i_ring vdd 10k", ".ends ring", "",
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


def run_bench(folder, cells_text):
    """Run benches/ring.sp at tt on the stand-in cells, return ngspice's exit code and output."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text)
    return plain_ngspice.run_bench(BENCH, folder, folder / "cells.spice")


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
}

# Fine steps with one step larger than the rest, first and then last, a falling step and a stopped code
STEPS = {
    "first_largest": {"jumps": ((1, 0.0008), (511, -0.0004))},
    "last_largest": {"jumps": ((1, -0.0004), (511, 0.0008))},
    "falling": {"jumps": ((128, -0.0015),)},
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

# Deck runs, each checking the shapes that leave the others' figures alone
# Plates are read apart from the frequencies, the steps at the deck's own temperature and the
# cover at both ends, so one run can carry a plate shape, a step shape and a cover shape. A lost
# measure fails every frequency figure, so a run that loses one carries no cover shape.
RUNS = {
    "low_late": {"plates": "low_late", "steps": "first_largest", "cover": "cover_rising"},
    "high_early": {"plates": "high_early", "steps": "last_largest", "cover": "cover_falling"},
    "below_rail": {"plates": "below_rail", "steps": "falling", "cover": "cover_first_worst"},
    "change_dip": {"plates": "change_dip", "cover": "cover_last_worst"},
    "missing": {"plates": "missing", "cover": "cover_flat"},
    "untimed": {"clocked": False},
    "stopped": {"steps": "stopped"},
    "cover_lost": {"slopes": "cover_rising", "lost": (15, 224)},
}


def run_of(name, key):
    """The run that carries the named shape under key."""
    matches = [run for run, shapes in RUNS.items() if shapes.get(key) == name]
    assert len(matches) == 1, f"{name} is carried by {matches}"
    return matches[0]


def variant(shapes):
    """The stand-in cells of one run."""
    plates = PLATE_SHAPES[shapes["plates"]] if "plates" in shapes else plates_with()
    return stand_in(plates,
                    clocked=shapes.get("clocked", True),
                    slopes=COVERS.get(shapes.get("cover", shapes.get("slopes")), {}) or None,
                    lost=shapes.get("lost"),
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


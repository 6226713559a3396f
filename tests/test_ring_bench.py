"""Ring bench plate margin and fine steps on a stand-in ring"""

import math
import pathlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
VDD = plain_ngspice.VDD
PASSES = 45
PLATES = [(stage, bit) for stage in range(8) for bit in range(4)]

# Code selectors, 1 at exactly one code and 0 elsewhere
BAND_PINS = [f"v(band{bit})/v(vdd)" for bit in range(4)]
FINE_PINS = [f"v(fine{bit})/v(vdd)" for bit in range(8)]
TOP_CODE = "*".join(BAND_PINS + FINE_PINS)
BOTTOM_CODE = "*".join(f"(1-{pin})" for pin in BAND_PINS + FINE_PINS)
MIDDLE_CODE = "*".join([BAND_PINS[3], *(f"(1-{pin})" for pin in BAND_PINS[:3]), FINE_PINS[7],
                        *(f"(1-{pin})" for pin in FINE_PINS[:7])])

# Fine code as a number, and the lower code of each step pair that the bench reads at band 8
FINE_CODE = "(" + "+".join(f"{2**bit}*{pin}" for bit, pin in enumerate(FINE_PINS)) + ")"
STEP_PAIRS = [0, 63, 127, 191, 254]


def frequency(code, jumps=()):
    """Stand-in frequency in Hz at a fine code, 0.1% of 400 MHz a code plus a jump from each given code on."""
    return 400e6 * (1 + 0.001 * code + sum(size for at, size in jumps if code >= at))


def stand_in(plates, clocked=True, jumps=(), stop=None):
    """A ring of ideal phases at the fine code's frequency whose plates follow the given expressions."""
    lines = [".subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3",
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ctl i_ring vdd vss"]

    # Frequency in Hz, zero at the stopped code
    jump_terms = "".join(f"+({size})*u({FINE_CODE}-{at - 0.5})" for at, size in jumps)
    hertz = f"400e6*(1+0.001*{FINE_CODE}{jump_terms})"
    if stop is not None:
        hertz += f"*(1-u({FINE_CODE}-{stop - 0.5})*u({stop + 0.5}-{FINE_CODE}))"

    # Clipped sines cross mid-rail where the sine crosses zero, and a stopped ring holds ph0 at vss
    for stage in range(8):
        phase = f"2*{math.pi}*({hertz}*time-{stage}/8)-{math.pi / 2}"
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
    plates = {(stage, bit): f"0.3+0.4*v(ph{stage})/v(vdd)" for stage, bit in PLATES}
    for (stage, bit), term in changes:
        plates[(stage, bit)] += f"+({term})"
    return plates


def run_bench(folder, cells_text):
    """Run benches/ring.sp at tt on the stand-in cells, return ngspice's exit code and output."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text)
    return plain_ngspice.run_bench(BENCH, folder, folder / "cells.spice")


VARIANTS = {
    # 45 mV above vss at the top code on a late plate, 80 mV under vdd at band 0 on an early one
    "low_late": stand_in(plates_with(((5, 2), f"-0.255*{TOP_CODE}"),
                                     ((2, 3), f"{VDD - 0.08 - 0.7}*{BOTTOM_CODE}"))),
    # The same distances on the other rail and the other plate
    "high_early": stand_in(plates_with(((2, 3), f"{VDD - 0.045 - 0.7}*{BOTTOM_CODE}"),
                                       ((5, 2), f"-0.22*{TOP_CODE}"))),
    # 30 mV below vss, at band 8 and fine code 128 only
    "below_rail": stand_in(plates_with(((7, 0), f"-0.33*{MIDDLE_CODE}"))),
    "missing": stand_in({plate: level for plate, level in plates_with().items() if plate != (7, 3)}),
    "untimed": stand_in(plates_with(), clocked=False),
}

# Fine steps with one step larger than the rest, first and then last, a falling step and a stopped code
STEPS = {
    "first_largest": {"jumps": ((1, 0.0008), (255, -0.0004))},
    "last_largest": {"jumps": ((1, -0.0004), (255, 0.0008))},
    "falling": {"jumps": ((128, -0.0015),)},
    "stopped": {"stop": 64},
}
VARIANTS.update({name: stand_in(plates_with(), **shape) for name, shape in STEPS.items()})


def expected_steps(jumps):
    """Each step of the bench's pairs in percent of the lower code's frequency."""
    return [100 * (frequency(low + 1, jumps) / frequency(low, jumps) - 1) for low in STEP_PAIRS]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_bench")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_bench, folder / name, text) for name, text in VARIANTS.items()}
        return {name: job.result() for name, job in jobs.items()}


@pytest.mark.parametrize("name", ["low_late", "high_early"])
def test_margin_takes_the_nearer_rail_of_the_worst_plate(runs, name):
    code, output = runs[name]
    values = plain_ngspice.figures(output)
    print(f"{name}: plate_margin_mv = {values.get('plate_margin_mv')}")
    assert code == 0, output[-2000:]
    assert "plate_failures" not in values
    assert values["plate_margin_mv"] == pytest.approx(45.0, abs=0.5)


def test_margin_goes_negative_below_the_rail(runs):
    code, output = runs["below_rail"]
    values = plain_ngspice.figures(output)
    print(f"below_rail: plate_margin_mv = {values.get('plate_margin_mv')}")
    assert code == 0, output[-2000:]
    assert values["plate_margin_mv"] == pytest.approx(-30.0, abs=0.5)


def test_missing_plate_withholds_the_margin(runs):
    _, output = runs["missing"]
    values = plain_ngspice.figures(output)
    print(f"missing: plate_failures = {values.get('plate_failures')}")
    assert "plate_margin_mv" not in values
    assert values["plate_failures"] == PASSES


def test_untimed_runs_withhold_the_margin(runs):
    _, output = runs["untimed"]
    values = plain_ngspice.figures(output)
    print(f"untimed: plate_failures = {values.get('plate_failures')}")
    assert "plate_margin_mv" not in values
    assert values["plate_failures"] == PASSES * len(PLATES)


@pytest.mark.parametrize("name", ["first_largest", "last_largest"])
def test_steps_take_the_largest_and_smallest_pair(runs, name):
    code, output = runs[name]
    values = plain_ngspice.figures(output)
    steps = expected_steps(**STEPS[name])
    print(f"{name}: expected steps {['%.4f' % step for step in steps]}, "
          f"read max {values.get('fine_step_max_pct')} min {values.get('fine_step_min_pct')}")
    assert code == 0, output[-2000:]
    assert values["measure_failures"] == 0
    assert values["fine_step_max_pct"] == pytest.approx(max(steps), abs=0.002)
    assert values["fine_step_min_pct"] == pytest.approx(min(steps), abs=0.002)


def test_mean_lsb_spans_the_whole_code(runs):
    _, output = runs["first_largest"]
    values = plain_ngspice.figures(output)
    jumps = STEPS["first_largest"]["jumps"]
    lsb = 100 * ((frequency(255, jumps) / frequency(0, jumps)) ** (1 / 255) - 1)
    print(f"first_largest: expected fine_lsb_pct {lsb:.5f}, read {values.get('fine_lsb_pct')}")
    assert values["fine_lsb_pct"] == pytest.approx(lsb, abs=0.0005)


def test_falling_step_fails_the_largest_step(runs):
    code, output = runs["falling"]
    values = plain_ngspice.figures(output)
    falling = min(expected_steps(**STEPS["falling"]))
    print(f"falling: expected min {falling:.4f}, read max {values.get('fine_step_max_pct')} "
          f"min {values.get('fine_step_min_pct')}")
    assert code == 0, output[-2000:]
    assert falling < 0
    assert values["fine_step_max_pct"] == 100
    assert values["fine_step_min_pct"] == pytest.approx(falling, abs=0.002)


def test_stopped_code_fails_its_pair(runs):
    _, output = runs["stopped"]
    values = plain_ngspice.figures(output)
    print(f"stopped: measure_failures {values.get('measure_failures')}, "
          f"max {values.get('fine_step_max_pct')} min {values.get('fine_step_min_pct')}")
    assert values["measure_failures"] == 1
    assert values["fine_step_max_pct"] == 100
    assert values["fine_step_min_pct"] == -100

"""Ring bench plate margin on a stand-in ring"""

import pathlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ring.sp"
VDD = plain_ngspice.VDD
PASSES = 35
PLATES = [(stage, bit) for stage in range(8) for bit in range(4)]

# Code selectors, 1 at exactly one code and 0 elsewhere
BAND_PINS = [f"v(band{bit})/v(vdd)" for bit in range(4)]
FINE_PINS = [f"v(fine{bit})/v(vdd)" for bit in range(7)]
TOP_CODE = "*".join(BAND_PINS + FINE_PINS)
BOTTOM_CODE = "*".join(f"(1-{pin})" for pin in BAND_PINS + FINE_PINS)
MIDDLE_CODE = "*".join([BAND_PINS[3], *(f"(1-{pin})" for pin in BAND_PINS[:3]), FINE_PINS[6],
                        *(f"(1-{pin})" for pin in FINE_PINS[:6])])


def stand_in(plates, clocked=True):
    """A ring of ideal 400 MHz phases whose plates follow the given expressions."""
    lines = [".subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3",
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 ctl i_ring vdd vss"]
    for stage in range(8):
        delay = stage * 312.5
        lines.append(f"Vph{stage} ph{stage} vss pulse(0 {VDD} {delay}p 100p 100p 1.15n 2.5n)")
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
    # 30 mV below vss, at band 8 and fine code 64 only
    "below_rail": stand_in(plates_with(((7, 0), f"-0.33*{MIDDLE_CODE}"))),
    "missing": stand_in({plate: level for plate, level in plates_with().items() if plate != (7, 3)}),
    "untimed": stand_in(plates_with(), clocked=False),
}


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

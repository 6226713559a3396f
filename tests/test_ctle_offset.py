"""CTLE offset bench on stand-ins with known offsets"""

import pathlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ctle_offset.sp"


def stand_in(gain, offsets_mv, out_dc=0.8):
    """A linear CTLE whose offset at codes 0, 3 and 7 is known.

    The code is read from boost0 (codes 3 and 7) and boost2 (code 7), so
    offsets_mv gives the offsets at codes 0, 3 and 7 in that order.
    """
    at0, at3, at7 = (value / 1000 for value in offsets_mv)
    offset = (f"({at0:g} + ({at3 - at0:g})*(v(boost0) > 0.6) + ({at7 - at3:g})*(v(boost2) > 0.6))")
    half = gain / 2
    return "\n".join([
        ".subckt ctle inp inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2",
        "+ midp midn tail1p tail1n tail2p tail2n vdd vss",
        f"Bp outp vss V = {out_dc:g} + {half:g}*(v(inp) - v(inn) - {offset})",
        f"Bn outn vss V = {out_dc:g} - {half:g}*(v(inp) - v(inn) - {offset})",
        "Rbias1 i_ctle1 vss 10k",
        "Rbias2 i_ctle2 vss 10k",
        "Rinp inp vss 1e9",
        "Rinn inn vss 1e9",
        ".ends ctle",
    ])


CASES = {
    "rising": stand_in(2.0, (2.0, -1.0, -5.0)),
    "falling": stand_in(2.0, (-5.0, 1.0, 2.0)),
    "gain_four": stand_in(4.0, (3.0, 3.0, 3.0)),
    "dead": stand_in(0.0, (0.0, 0.0, 0.0)),
    "railed": stand_in(2.0, (600.0, 0.0, 0.0)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctle_offset")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(plain_ngspice.run_bench_on_ctle, BENCH, folder / name, text) for name, text in CASES.items()}
        return {name: plain_ngspice.figures(job.result()[1]) for name, job in jobs.items()}


@pytest.mark.parametrize("name, expected", [("rising", (2.0, -1.0, -5.0)),
                                            ("falling", (-5.0, 1.0, 2.0))])
def test_offsets_and_sign(runs, name, expected):
    values = runs[name]
    for code, offset in zip((0, 3, 7), expected):
        assert values[f"offset_mv_c{code}"] == pytest.approx(offset, abs=0.05)
    assert values["offset_max_mv"] == pytest.approx(5.0, abs=0.05)


def test_gain_is_divided_out(runs):
    values = runs["gain_four"]
    assert values["gain_c3"] == pytest.approx(4.0, rel=0.02)
    assert values["offset_mv_c3"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("name", ["dead", "railed"])
def test_no_figure_without_a_judged_code(runs, name):
    values = runs[name]
    assert "offset_max_mv" not in values
    assert "offset_mv_c0" not in values

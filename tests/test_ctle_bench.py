"""CTLE bench probes on a renamed netlist"""

import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ctle.sp"
CONTEXT_CELLS = ("bias", "rx_pad", "rx_term", "sampler")
CODES = range(8)

# Stand-ins for the names that an extraction gives the stage instances
RENAMED_STAGES = {"Xstage1": "Xextracted_17", "Xstage2": "Xextracted_42"}


def rename_stages(text):
    for old, new in RENAMED_STAGES.items():
        text, count = re.subn(rf"^{old}\b", new, text, flags=re.M)
        assert count == 1, f"cells/ctle.spice places {old} {count} times"
    return text


def cut_tail_pins(text):
    """Wire the stages' sources to inner nets, leaving the tail-drain pins open."""
    for stage in RENAMED_STAGES.values():
        pattern = rf"^({stage}(?:\s+\S+){{4}})\s+(tail\dp)\s+(tail\dn)\b"
        text, count = re.subn(pattern, r"\1 \2_inner \3_inner", text, flags=re.M)
        assert count == 1, f"{stage} does not take the tail pins after its four signal nets"
    return text


def lengthen_tails(text):
    """Lengthen the tails and their diode without changing the bench's replicas."""
    text, count = re.subn(r"^(X(?:tailp|tailn|diode)\s.*\sl=)0\.9u\b", r"\g<1>1.0u", text, flags=re.M)
    assert count == 3, f"cells/ctle.spice has {count} tail and diode lines at 0.9 um"
    return text


def run_bench(folder, ctle_text):
    """Run benches/ctle.sp at tt with the given CTLE netlist, return ngspice's output."""
    return plain_ngspice.run_bench_on_ctle(BENCH, folder, ctle_text, CONTEXT_CELLS)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    original = (ROOT / "cells" / "ctle.spice").read_text()
    renamed = rename_stages(original)
    variants = {"original": original, "renamed": renamed, "unlabelled": cut_tail_pins(renamed),
                "lengthened": lengthen_tails(renamed)}
    folder = tmp_path_factory.mktemp("ctle_bench")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_bench, folder / name, text) for name, text in variants.items()}
        return {name: job.result() for name, job in jobs.items()}


def test_original_judges_every_code(runs):
    code, output = runs["original"]
    values = plain_ngspice.figures(output)
    assert code == 0, output[-2000:]
    for step in CODES:
        assert f"tail_margin_mv_c{step}" in values, f"code {step} was not judged"
        assert f"tail_margin_input_mv_c{step}" in values, f"code {step} was not judged under input"
    worst = min(values[f"tail_margin_mv_c{step}"] for step in CODES)
    worst_input = min(values[f"tail_margin_input_mv_c{step}"] for step in CODES)
    print(f"original: tail_margin_min_mv = {values.get('tail_margin_min_mv')}, "
          f"tail_margin_input_min_mv = {values.get('tail_margin_input_min_mv')}")
    assert values["tail_margin_min_mv"] == pytest.approx(worst, abs=1e-6)
    assert values["tail_margin_input_min_mv"] == pytest.approx(worst_input, abs=1e-6)
    assert 0 < values["tail_margin_min_mv"] < 1000
    assert values["tail_margin_input_min_mv"] < values["tail_margin_min_mv"]
    assert "boost_db" in values and "boost_step_min_db" in values


def test_renamed_stages_give_the_same_margin(runs):
    _, reference = runs["original"]
    code, output = runs["renamed"]
    values, expected = plain_ngspice.figures(output), plain_ngspice.figures(reference)
    assert code == 0, output[-2000:]
    for step in CODES:
        assert f"tail_margin_mv_c{step}" in values, f"code {step} was not judged after renaming"
    print(f"renamed: tail_margin_min_mv = {values.get('tail_margin_min_mv')}")
    assert values["tail_margin_min_mv"] == pytest.approx(expected["tail_margin_min_mv"], abs=1e-3)
    assert values["boost_db"] == pytest.approx(expected["boost_db"], abs=1e-3)


def test_open_tail_pins_withhold_the_margin(runs):
    code, output = runs["unlabelled"]
    values = plain_ngspice.figures(output)
    judged = [step for step in CODES if f"tail_margin_mv_c{step}" in values]
    print(f"unlabelled: ngspice ended with {code}, codes judged {judged}")
    assert "tail_margin_min_mv" not in values
    assert "tail_margin_input_min_mv" not in values
    assert not judged


def test_replicas_that_differ_from_the_tails_withhold_the_margin(runs):
    code, output = runs["lengthened"]
    values = plain_ngspice.figures(output)
    judged = [step for step in CODES if f"tail_margin_mv_c{step}" in values]
    print(f"lengthened: ngspice ended with {code}, codes judged {judged}, "
          f"replica current error {values.get('replica_current_error_c0')}")
    assert values["replica_current_error_c0"] > 0.01
    assert "tail_margin_min_mv" not in values
    assert "tail_margin_input_min_mv" not in values
    assert not judged

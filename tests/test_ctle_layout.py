"""Wiring balance of the drawn CTLE"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import symmetry  # noqa: E402
from symmetry import ExtractionError, imbalance, net_capacitance  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "ctle.spice"


def test_capacitance_adds_on_both_nets():
    totals = net_capacitance("C0 a b 1e-15\nC1 a vss 2e-15\nX0 a b vss rppd w=1u l=1u\n")
    assert totals["a"] == pytest.approx(3.0)
    assert totals["b"] == pytest.approx(1.0)
    assert totals["vss"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_difference_in_both_orders(first, second):
    totals = {"p": first, "n": second}
    assert imbalance(totals, "p", "n") == (first, second, pytest.approx(2.0 / 11.0))


@pytest.mark.parametrize("text", ["C0 a b\n", "C0 a b 1x\n", "C0 a b -1e-15\n", "X0 a b c d\n", ""])
def test_garbled_extraction_fails(text):
    with pytest.raises(ExtractionError):
        net_capacitance(text)


def test_missing_net_fails():
    with pytest.raises(ExtractionError, match="net n"):
        imbalance({"p": 1.0}, "p", "n")


def run(netlist):
    return subprocess.run([sys.executable, symmetry.__file__, str(netlist)], capture_output=True, text=True)


def test_verdict_of_an_unbalanced_pair(tmp_path):
    lines = [f"C{n} {net} vss {value}e-15" for n, (net, value) in enumerate(
        [("inp", 10), ("inn", 10), ("midp", 10), ("midn", 10), ("outp", 10), ("outn", 10),
         ("tail1p", 100), ("tail1n", 100), ("tail2p", 100), ("tail2n", 120)])]
    netlist = tmp_path / "ctle.spice"
    netlist.write_text("\n".join(lines) + "\n")
    result = run(netlist)
    assert result.returncode == 1
    assert "worst pair tail2p/tail2n: 18.2%" in result.stdout
    netlist.write_text("\n".join(lines).replace("120e-15", "105e-15") + "\n")
    assert run(netlist).returncode == 0


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode == 2
    assert "no extracted netlist" in result.stderr


def test_drawn_ctle_is_balanced():
    # The extraction that make layout wrote, before its transistors were merged
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make layout"
    result = run(EXTRACTED)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr

"""Extracted-netlist check of the slice benches"""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeas.drawn import extracted_cell, require_extracted  # noqa: E402
from rxmeas.ngspice import BenchError  # noqa: E402

PORTS = "inp inn outp outn boost0 boost1 boost2 i_ctle1 i_ctle2 midp midn tail1p tail1n tail2p tail2n vdd vss"
EXTRACTED = "\n".join([
    "* ctle, extracted",
    f".subckt ctle {PORTS}",
    "Xmerged0 tail1n i_ctle1 vss vss sg13_lv_nmos w=0.000256 l=0.5u ng=160",
    "Xmerged1 midp inn tail1n vss sg13_lv_nmos w=6.4e-05 l=0.13u ng=16",
    "X17 vdd midp vss rppd l=4.3u w=4u b=0",
    "X82 tail2p tail2n cap_cmim l=24.45u w=24.45u",
    "Cw0 boost0 boost1 1e-15",
    "Cw1 midp vss 2.5e-15",
    ".ends ctle",
    ".subckt sampler inp inn clk q qb vdd vss",
    "C0 q vss 1e-12",
    ".ends sampler",
])


def test_extraction_is_counted():
    transistors, capacitors, femtofarads = extracted_cell(EXTRACTED, "ctle")
    assert (transistors, capacitors) == (2, 2)
    assert femtofarads == pytest.approx(3.5)


def test_schematic_fails():
    schematic = (ROOT / "cells" / "ctle.spice").read_text()
    with pytest.raises(BenchError, match="schematic"):
        extracted_cell(schematic, "ctle")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("Cw0 boost0 boost1 1e-15\n", "").replace("Cw1 midp vss 2.5e-15\n", ""),
     "no parasitic"),
    (EXTRACTED.replace("Cw1 midp vss 2.5e-15", "Cw1 midp vss"), "unparsed"),
    (EXTRACTED.replace("Cw1 midp vss 2.5e-15", "Cw1 midp vss 2.5x"), "unparsed"),
    (EXTRACTED.replace(".ends ctle\n", ""), "twice|no .ends"),
    (EXTRACTED.split(".ends ctle\n")[1], "no subcircuit"),
    (EXTRACTED + "\n" + EXTRACTED, "twice"),
])
def test_broken_netlists_fail(text, message):
    with pytest.raises(BenchError, match=message):
        extracted_cell(text, "ctle")


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(OSError):
        require_extracted({"netlist": str(tmp_path / "none.spice")})


def test_report_names_the_netlist(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    require_extracted({"netlist": str(path)})
    assert f"ctle: extracted netlist in {path}, 2 transistors, 2 parasitic capacitors, 4 fF" \
        in capsys.readouterr().out


@pytest.mark.parametrize("text, status", [(EXTRACTED, 0), (None, 1), ("", 1)])
def test_deck_post_check(tmp_path, text, status):
    cells = (ROOT / "cells" / "ctle.spice").read_text() if text is None else text
    (tmp_path / "cells.spice").write_text(cells)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drawn.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == status, result.stderr

"""Bench decks run by plain ngspice at tt"""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2

CORNER_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models can't be found"
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (folder / "models" / "cornerMOSlv.lib").is_file(), f"no SG13G2 models under {folder}"
    return folder


def header(kit):
    """Typical-corner header, as signoff writes it for a bench run."""
    options = tomllib.loads((ROOT / "benches" / "solver.toml").read_text())["spice"]["options"]
    lines = ["* plain ngspice run at tt, 1.2 V, 27 C"]
    lines += [f".lib {kit / 'models' / name} {section}" for name, section in CORNER_LIBRARIES]
    lines += [f".include {kit / 'models' / 'sg13g2_bondpad.lib'}",
              f".option seed=1 {options}",
              ".temp 27",
              f".param vdd={VDD}"]
    return lines


def run_bench(bench, folder, cells_file):
    """Run a bench deck at tt in its folder with the given cells; ngspice's exit code and output."""
    kit = kit_folder()
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"

    # Load the kit's compiled models, one thread a run
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    spiceinit += [f"osdi {kit / 'osdi' / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    # Put the header and the cells under the bench's title line
    title, body = pathlib.Path(bench).read_text().split("\n", 1)
    deck = [title] + header(kit) + [f".include {cells_file}", body]
    name = pathlib.Path(bench).name
    (folder / name).write_text("\n".join(deck))

    print(f"running {name} in {folder}", flush=True)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    print(f"ngspice ended with {result.returncode} in {folder}", flush=True)
    return result.returncode, output


def figures(output):
    """Every line of the form name = number, by name."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def run_bench_on_ctle(bench, folder, ctle_text, context=("bias", "rx_pad", "rx_term", "sampler")):
    """Run a CTLE bench deck at tt on the given CTLE netlist and the tree's context cells."""
    cells = folder / "cells"
    run = folder / "run"
    cells.mkdir(parents=True)
    run.mkdir()
    for cell in context:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", cells)
    (cells / "ctle.spice").write_text(ctle_text)
    return run_bench(bench, run, cells / "ctle.spice")

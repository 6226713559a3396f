#!/usr/bin/env python3
"""CTLE offset spread over fixed seeds"""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ctle_offset.sp"
NETLIST = ROOT / "build" / "extracted" / "ctle.spice"
CODES = (0, 3, 7)
ROW_SEEDS = range(1, 31)
OTHER_SEEDS = range(101, 131)

CORNER_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt_mismatch"),
    ("cornerMOShv.lib", "mos_tt_mismatch"),
    ("cornerRES.lib", "res_typ_mismatch"),
    ("cornerCAP.lib", "cap_typ_mismatch"),
    ("cornerHBT.lib", "hbt_typ_mismatch"),
    ("cornerDIO.lib", "dio_tt"),
]
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Device groups of the CTLE, told apart by their nets
# Each group names the nets that its devices' gates (MOS) or terminals (rppd) must touch.
GROUPS = {
    "pair1": ("mos", {"inp", "inn"}),
    "pair2": ("mos", {"midp", "midn"}),
    "tail1": ("mos", {"i_ctle1"}),
    "tail2": ("mos", {"i_ctle2"}),
    "load1": ("rppd", {"midp", "midn"}),
    "load2": ("rppd", {"outp", "outn"}),
    "pairs": ("mos", {"inp", "inn", "midp", "midn"}),
    "tails": ("mos", {"i_ctle1", "i_ctle2"}),
    "loads": ("rppd", {"midp", "midn", "outp", "outn"}),
}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+(sg13_lv_nmos|sg13_lv_pmos|rppd)\b", re.I)


class SpreadError(Exception):
    pass


def spread(values):
    """Count, mean, standard deviation about the mean (n - 1) and largest magnitude."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise SpreadError(f"a spread needs two values or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise SpreadError("a value is not a finite number")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return count, mean, sigma, max(abs(value) for value in values)


def offsets(log):
    """The offsets at codes 0, 3 and 7 from one run's output, in mV."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*offset_mv_c(\d+)\s*=\s*(.*?)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpreadError(f"unreadable offset line: {line.strip()}")
            found[int(match.group(1))] = value
    missing = [code for code in CODES if code not in found]
    if missing:
        raise SpreadError(f"no offset printed for code {', '.join(map(str, missing))}")
    if not re.search(r"^\s*offset_max_mv\s*=", log, re.M):
        raise SpreadError("the deck withheld offset_max_mv")
    return {code: found[code] for code in CODES}


def summary(results):
    """One line a code, each seed's offsets pooled."""
    lines = []
    for code in CODES:
        count, mean, sigma, worst = spread(result[code] for result in results)
        lines.append(f"code {code}: {count} seeds, mean {mean:+.3f} mV, sigma {sigma:.3f} mV, worst {worst:.3f} mV")
    return lines


def seeds(text):
    """Seeds from a list such as 1-30,101-130."""
    chosen = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        chosen += range(int(first), int(last or first) + 1)
    return chosen


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SpreadError(f"no SG13G2 models under {folder}")
    return folder


def quiet(line, group):
    """Turn a device's mismatch off unless it belongs to the group."""
    match = DEVICE.match(line)
    if not match or group is None:
        return line
    kind = "rppd" if match.group(5).lower() == "rppd" else "mos"
    nets = {match.group(3)} if kind == "mos" else {match.group(2), match.group(3)}
    wanted_kind, wanted_nets = GROUPS.get(group, (None, set()))
    if kind == wanted_kind and nets & wanted_nets:
        return line
    code, mark, comment = line.partition(" $ ") if " $ " in line else line.partition(" ; ")
    return code + " mm_ok=0" + mark + comment


def cells(netlist, group):
    """The context cells of the deck and the CTLE netlist, mismatch kept on the group alone if one is named."""
    text = []
    for line in DECK.read_text().splitlines():
        match = re.match(r"^\.include\s+\.\./(cells/\S+)", line)
        if match:
            text += (ROOT / match.group(1)).read_text().splitlines()
    # Quiet every context device once a group is named
    context = [line if group is None else quiet(line, "context") for line in text]
    ctle = [quiet(line, group) for line in pathlib.Path(netlist).read_text().splitlines()]
    return "\n".join(context + ctle) + "\n"


def deck(seed):
    options = tomllib.loads((ROOT / "benches" / "solver.toml").read_text())["spice"]["options"]
    kit = kit_folder()
    title, body = DECK.read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include"))
    header = [f".lib {kit / 'models' / name} {section}" for name, section in CORNER_LIBRARIES]
    header += [f".include {kit / 'models' / 'sg13g2_bondpad.lib'}",
               f".option seed={seed} {options}", ".temp 27", ".param vdd=1.2", ".include cells.spice"]
    return "\n".join([title] + header + [body]) + "\n"


def run_seed(folder, seed, netlist, group):
    folder.mkdir(parents=True)
    kit = kit_folder()

    # Write one thread's init, the cells and the deck
    spiceinit = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / 'osdi' / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / "cells.spice").write_text(cells(netlist, group))
    (folder / "run.sp").write_text(deck(seed))

    # Run it
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpreadError(f"seed {seed}: ngspice ended with {result.returncode}, see {folder / 'run.log'}")
    try:
        found = offsets(log)
    except SpreadError as error:
        raise SpreadError(f"seed {seed}: {error}, see {folder / 'run.log'}") from None
    print(f"seed {seed}: " + ", ".join(f"code {code} {value:+.3f} mV" for code, value in found.items()), flush=True)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST), help="per-finger CTLE extraction")
    parser.add_argument("--seeds", help="seeds such as 1-30,101-130 (default: the row's and 30 others)")
    parser.add_argument("--group", choices=sorted(GROUPS), help="keep mismatch on this device group alone")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "ctle_offset"))
    args = parser.parse_args()

    chosen = seeds(args.seeds) if args.seeds else list(ROW_SEEDS) + list(OTHER_SEEDS)
    out = pathlib.Path(args.out)
    try:
        if not pathlib.Path(args.netlist).is_file():
            raise SpreadError(f"no netlist at {args.netlist}, run make layout")
        if shutil.which("ngspice") is None:
            raise SpreadError("ngspice is not on the path")
        shutil.rmtree(out, ignore_errors=True)
        print(f"running {len(chosen)} seeds of {DECK.name} on {args.netlist}"
              + (f" with mismatch on {args.group} alone" if args.group else ""), flush=True)

        # Run the seeds, at most jobs at a time
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run_seed, out / f"seed_{seed}", seed, args.netlist, args.group) for seed in chosen]
            results = [job.result() for job in jobs]

        for line in summary(results):
            print(line)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        print(f"ngspice CPU {cpu:.0f} s, {cpu / len(chosen):.1f} s a seed")
    except SpreadError as error:
        print(f"ctle offset spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

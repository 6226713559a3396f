#!/usr/bin/env python3
"""Flow bench

Runs the logic through the stock OpenROAD flow in its own run folder, then
re-times the routed database in one OpenROAD session for each library corner,
with that corner's Liberty and wires, the flow's constraints and their 5%
derate. A generated or forwarded clock's latency would mix the corners in one
session, so each corner is timed alone.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "rx_logic"

# Library corners of the flow, with the scale on the extracted wires
CORNERS = {"slow": 1.1, "fast": 0.9}

# The forwarded word clock is the only port without a delay of its own
CLOCK_PORTS = {"word_clk"}

SLACK_LINE = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
WARNING_LINE = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")


class BenchError(RuntimeError):
    pass


def parse_retime(text):
    """Worst setup and hold slack, in ns, of one corner's re-timing log."""
    if "retime: done" not in text:
        raise BenchError("re-timing log ends before its last report")
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slack:
                raise BenchError(f"two {kind} slack lines")
            slack[kind] = float(match.group(2))
        elif line.startswith("worst slack"):
            raise BenchError(f"unreadable slack line: {line.strip()}")
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise BenchError(f"no {kind} slack line")
    return slack


def parse_constraints(text):
    """Every warning of check_setup, as (count, what, names)."""
    start = text.find("retime: constraints")
    end = text.find("retime: slack")
    if start < 0 or end < start:
        raise BenchError("re-timing log has no constraint check")
    warnings = []
    for line in text[start:end].splitlines()[1:]:
        if line.startswith("Warning:"):
            match = WARNING_LINE.match(line.strip())
            if not match:
                raise BenchError(f"unreadable constraint warning: {line.strip()}")
            warnings.append([int(match.group(1)), match.group(2), []])
        elif line.startswith("  ") and warnings:
            warnings[-1][2].append(line.strip())
        elif line.strip():
            raise BenchError(f"unexpected constraint line: {line.strip()}")
    return warnings


def check_constraints(warnings):
    """Fail on anything unconstrained other than the forwarded clock port."""
    for count, what, names in warnings:
        known = ("unconstrained endpoint" in what or "missing set_output_delay" in what)
        if not known or set(names) - CLOCK_PORTS or count != len(names):
            raise BenchError(f"constraints: {count} {what}: {' '.join(names)}")


def parse_route(text):
    """Violations left by the detailed router, from its last count."""
    counts = list(VIOLATIONS_LINE.finditer(text))
    if not counts:
        raise BenchError("routing log has no violation count")
    end = text.find("[INFO DRT-0198] Complete detail routing.")
    if end < counts[-1].end():
        raise BenchError("routing log ends before the router's end")
    return int(counts[-1].group(1))


def worst(slacks, kind):
    """Smaller slack of the two corners, judged only when both were timed."""
    missing = sorted(set(CORNERS) - set(slacks))
    if missing:
        raise BenchError(f"corners not timed: {' '.join(missing)}")
    return min(slacks[corner][kind] for corner in CORNERS)


def flow_setting(name):
    """One variable of the flow as its own make sees it, so the re-timing reads the flow's files."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-s", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                            capture_output=True, text=True, env=environment)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise BenchError(f"flow setting {name} unreadable: {result.stderr.strip()[-300:]}")
    value = lines[0][len(prefix):].split()
    if len(value) != 1 or not pathlib.Path(value[0]).is_file():
        raise BenchError(f"flow setting {name} is not one file: {lines[0]}")
    return value[0]


def run(command, folder, log, environment=None):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, text=True)
    return result.returncode, (folder / log).read_text(errors="replace")


def results_folder(work):
    return work / "results" / "ihp-sg13g2" / DESIGN / "base"


def main(argv):
    parser = argparse.ArgumentParser(description="Stock flow of the logic and its re-timing")
    parser.add_argument("--work", help="existing flow work folder to re-time, instead of a new flow run")
    parser.add_argument("--threads", type=int, default=2, help="threads of the flow")
    options = parser.parse_args(argv)

    # find the run folder
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="flow_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"flow bench in {folder}", flush=True)

    # run the flow
    if options.work:
        work = pathlib.Path(options.work).resolve()
    else:
        work = folder / "orfs"
        print(f"flow: {options.threads} threads into {work}", flush=True)
        code, _ = run([str(ROOT / "flow" / "run"), str(work), str(options.threads)], folder, "flow.log")
        if code != 0:
            raise BenchError(f"flow failed (exit {code}), see {folder / 'flow.log'}")
    results = results_folder(work)
    database = results / "6_final.odb"
    if not database.is_file():
        raise BenchError(f"missing {database}")
    route_log = work / "logs" / "ihp-sg13g2" / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise BenchError(f"missing {route_log}")
    violations = parse_route(route_log.read_text(errors="replace"))
    print(f"flow: {violations} violations after detailed routing", flush=True)

    # re-time each corner alone, on the flow's own Liberty and extraction rules
    rules = flow_setting("RCX_RULES")
    slacks = {}
    for corner, scale in CORNERS.items():
        environment = dict(os.environ)
        environment.update({
            "RETIME_CORNER": corner,
            "RETIME_LIB": flow_setting(f"{corner.upper()}_LIB_FILES"),
            "RETIME_ODB": str(database),
            "RETIME_SDC": str(ROOT / "flow" / "rx_logic.sdc"),
            "RETIME_RULES": rules,
            "RETIME_RC_SCALE": str(scale),
            "RETIME_SPEF": str(folder / f"{corner}.spef"),
        })
        code, text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                          str(ROOT / "flow" / "retime.tcl")], folder, f"retime_{corner}.log",
                         environment)
        if code != 0:
            raise BenchError(f"re-timing at {corner} failed (exit {code})")
        check_constraints(parse_constraints(text))
        slacks[corner] = parse_retime(text)
        print(f"{corner}: setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)

    # print the figures
    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)

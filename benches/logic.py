#!/usr/bin/env python3
"""Logic bench

Every case runs in a two-state Verilator binary of the logic, the model and the
testbench, whose flops and variables start from random values of a fixed seed.
One lock case also runs in Icarus, whose four-state simulation is the one that
sees an unknown value, and the reset test runs in Icarus alone.
"""

import argparse
import importlib.util
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params" / "tt.txt"

BASE_CASES = [
    "lock_plus300",
    "lock_minus300",
    "reacquire",
    "channel_42db",
    "ring_slow",
    "boost_zero",
    "boost_converged",
    "loss_locked",
    "loss_track",
    "dead_reacquire",
    "overrides",
    "fine_rail",
    "adapt_zero",
    "adapt_seven",
    "adapt_seven_slip",
    "ramp_band_edge",
]

# Each offset runs from four of the sixteen reference phases, so that the four
# together start from every phase once.
OFFSETS = ["plus2000", "minus2000", "plus6000", "minus6000"]
PHASES = 16
OFFSET_CASES = [f"offset_{offset}_phase{phase}"
                for index, offset in enumerate(OFFSETS)
                for phase in range(index, PHASES, len(OFFSETS))]
CASES = BASE_CASES + OFFSET_CASES
# the case that also runs in four states, and the name its result is given
FOUR_STATE_CASE = "lock_plus300"
FOUR_STATE_NAME = f"icarus_{FOUR_STATE_CASE}"

CASE_LINE = re.compile(r"case (\w+): (pass|FAIL \((.+)\))")
RESET_LINE = re.compile(r"reset_unknown_bits = (\d+)")


class BenchError(RuntimeError):
    pass


def parse_case(text, name):
    """Verdict and failed checks of one case log; raise on anything incomplete."""
    verdicts = []
    failures = 0
    assertions = 0
    finished = False
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("FAIL"):
            failures += 1
        elif line.startswith(("ASSERTION", "ERROR")):
            assertions += 1
        elif line.startswith("FATAL"):
            raise BenchError(f"{name}: simulation stopped: {line}")
        elif line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"{name}: unparsed result line: {line!r}")
            verdicts.append(match)
        elif line == f"end of case {name}":
            finished = True

    # hold the log to one verdict for the case that was asked for
    if len(verdicts) != 1:
        raise BenchError(f"{name}: {len(verdicts)} result lines, expected 1")
    verdict = verdicts[0]
    if verdict.group(1) != name:
        raise BenchError(f"{name}: result line names case {verdict.group(1)}")
    if not finished:
        raise BenchError(f"{name}: log ends before the end of the case")
    passed = verdict.group(2) == "pass"
    if passed and failures:
        raise BenchError(f"{name}: passed with {failures} failed checks")
    if not passed and not failures + assertions:
        raise BenchError(f"{name}: failed with no failed check listed")

    # count the model's own assertions as failed checks
    reason = verdict.group(3)
    if assertions and passed:
        passed = False
        reason = f"{assertions} assertions"
    return {"name": name, "passed": passed, "failures": failures + assertions,
            "reason": reason}


def parse_reset(text):
    """Unknown output bits from the reset test's log."""
    counts = [RESET_LINE.fullmatch(line.strip()) for line in text.splitlines()
              if line.strip().startswith("reset_unknown_bits")]
    if len(counts) != 1 or counts[0] is None:
        raise BenchError(f"reset test: expected one reset_unknown_bits line, found {len(counts)}")
    if any(line.startswith(("FATAL", "ERROR")) for line in text.splitlines()):
        raise BenchError("reset test: simulation error")
    return int(counts[0].group(1))


def summary(results, reset_bits):
    """Lines the bench prints, one per case, then the misses and the figures."""
    lines = []
    for result in results:
        if result["passed"]:
            lines.append(f"case {result['name']}: pass")
        else:
            lines.append(f"case {result['name']}: FAIL ({result['reason']})")
    lines += [f"miss = {result['name']}" for result in results if not result["passed"]]
    lines.append(f"failures = {sum(result['failures'] for result in results)}")
    lines.append(f"cases = {len(results)}")
    lines.append(f"reset_unknown_bits = {reset_bits}")
    return lines


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    return result


def compile_bench(folder, top, sources, output):
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", output]
    command += [str(path) for path in sources]
    result = run(command, folder, f"{output}.log")
    if result.returncode != 0:
        raise BenchError(f"{top}: compile failed: {result.stdout.strip()[-2000:]}")


def model_simulate():
    """model/simulate.py, loaded by its path (channel/ has a simulate module too)."""
    spec = importlib.util.spec_from_file_location("model_simulate", ROOT / "model" / "simulate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(*names):
    """RTL, then the named files; a model file name brings every model file."""
    paths = sorted((ROOT / "rtl").glob("*.sv"))
    if not paths:
        raise BenchError("no RTL in rtl/")
    for name in names:
        if name == "model":
            model = sorted((ROOT / "model").glob("*.sv"))
            if ROOT / "model" / "slice_model.sv" not in model:
                raise BenchError("missing model/slice_model.sv")
            paths += model
        else:
            paths.append(ROOT / name)
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {' '.join(missing)}")
    return paths


def run_case(folder, command, params, name, label=None):
    """One case; label names the log and the result when it differs from the case."""
    label = label or name
    result = run([*command, f"+params={params}", f"+case={name}"], folder, f"case_{label}.log")
    if result.returncode != 0:
        raise BenchError(f"{label}: exit {result.returncode}: {result.stdout.strip()[-500:]}")
    outcome = parse_case(result.stdout, name)
    outcome["name"] = label
    state = "pass" if outcome["passed"] else "FAIL"
    print(f"{label}: {state}, {outcome['failures']} failed checks", flush=True)
    return outcome


def main(argv):
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the model")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    parser.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))),
                        help="cases run side by side, at most the cores this process may use")
    options = parser.parse_args(argv)

    # find the run folder and the parameters
    params = pathlib.Path(options.params).resolve()
    if not params.is_file():
        raise BenchError(f"missing parameter file {params}")
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}, parameters {params}", flush=True)

    # compile the testbenches: logic_tb in Verilator and Icarus, reset_tb in Icarus
    simulate = model_simulate()
    try:
        binary = simulate.compile("logic_tb", [ROOT / "tb" / "logic_tb.sv"], [ROOT / "tb"])
    except simulate.ModelError as error:
        raise BenchError(str(error)) from None
    compile_bench(folder, "logic_tb", sources("model", "tb/logic_tb.sv"),
                  "logic_tb.vvp")
    compile_bench(folder, "reset_tb", sources("tb/reset_tb.sv"), "reset_tb.vvp")
    print(f"compiled logic_tb ({binary}) and, in Icarus, logic_tb and reset_tb", flush=True)

    # run the reset test
    result = run(["vvp", "-n", "reset_tb.vvp"], folder, "reset.log")
    if result.returncode != 0:
        raise BenchError(f"reset test: vvp exit {result.returncode}")
    reset_bits = parse_reset(result.stdout)
    print(f"reset test: {reset_bits} unknown output bits", flush=True)

    # run every case, one simulation each, and the four-state case beside them
    names = options.case or CASES
    two_state = [str(binary), *simulate.RUN_FLAGS]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        four_state = pool.submit(run_case, folder, ["vvp", "-n", "logic_tb.vvp"], params,
                                 FOUR_STATE_CASE, FOUR_STATE_NAME)
        results = list(pool.map(lambda name: run_case(folder, two_state, params, name), names))
        results.append(four_state.result())

    for line in summary(results, reset_bits):
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Model compile and run

The model and the logic around it are compiled by Verilator into one binary for
each top module and set of sources. The binary is kept in build/sim/ under a
digest of its sources, its flags and the tools, so that every bench on the same
sources compiles it once and a changed source compiles it again.
"""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "sim"
RESULT = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")

# Two-state simulation with event timing. The width warnings are lint that the
# Icarus and Yosys builds of the logic already show; ZERODLY says only that a
# delay is computed at run time.
VERILATOR_FLAGS = ["--binary", "--timing", "--x-assign", "unique", "--x-initial", "unique",
                   "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-CMPCONST", "-Wno-ZERODLY"]
BUILD_JOBS = 4
# every flop and variable starts from a random value of this fixed seed, not from zero
RUN_FLAGS = ["+verilator+quiet", "+verilator+rand+reset+2", "+verilator+seed+11"]
LOCK_RESULTS = ("locked", "timeout_raised", "false_lock", "lock_drops", "band", "boost", "fine",
                "fine_average", "prbs_errors", "prbs_bits", "assertion_failures")
WAVE_RESULTS = ("points", "bits", "assertion_failures")


class ModelError(RuntimeError):
    pass


def model_sources(extra_sources=()):
    """Model and logic sources, then the extra ones; every one must exist."""
    model = sorted((ROOT / "model").glob("*.sv"))
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not logic:
        raise ModelError("model/*.sv or rtl/*.sv is missing")
    paths = model + logic + [pathlib.Path(path) for path in extra_sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"missing sources: {' '.join(missing)}")
    return paths


def tool_version(command):
    """First line a tool prints of its version; a missing tool is an error."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    lines = result.stdout.strip().splitlines()
    if result.returncode != 0 or not lines:
        raise ModelError(f"{' '.join(command)} failed")
    return lines[0]


def source_key(top, paths, include=()):
    """Digest of the top, the flags, the tools and each source's name and content."""
    digest = hashlib.sha256()
    for part in [top, *VERILATOR_FLAGS, *map(str, include), tool_version(["verilator", "--version"]),
                 tool_version(["c++", "--version"])]:
        digest.update(part.encode() + b"\0")
    for path in paths:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:20]


def compile(top="run_top", extra_sources=(), include=(), store=None):
    """Binary of the model and logic under the given top, compiled once for its sources."""
    paths = model_sources(extra_sources)
    store = pathlib.Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    name = f"{top}-{source_key(top, paths, include)}"
    binary = store / name / f"V{top}"
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file():
            return binary
        work = store / f"{name}.partial"
        shutil.rmtree(work, ignore_errors=True)
        command = ["verilator", *VERILATOR_FLAGS, "-j", str(BUILD_JOBS), "--top-module", top,
                   "-Mdir", str(work), *(f"-I{folder}" for folder in include), *map(str, paths)]
        print(f"compiling {top} with Verilator into {store / name}", file=sys.stderr, flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        built = work / f"V{top}"
        if result.returncode != 0 or not built.is_file():
            shutil.rmtree(work, ignore_errors=True)
            raise ModelError(f"verilator failed on {top}:\n{(result.stdout + result.stderr)[-3000:]}")
        # keep the binary and the log, not the generated C++
        (work / "compile.log").write_text(result.stdout + result.stderr)
        for path in work.iterdir():
            if path.name not in (built.name, "compile.log"):
                shutil.rmtree(path) if path.is_dir() else path.unlink()
        os.replace(work, store / name)
        return binary


def parse(text, expected=()):
    """Results from `name = value` lines; anything else is an error."""
    results = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if line.startswith("ASSERTION"):
            raise ModelError(f"model assertion: {line}")
        match = RESULT.match(line)
        if not match:
            raise ModelError(f"unparsable model output: {line!r}")
        name, value = match.groups()
        if name in results:
            raise ModelError(f"{name} printed twice")
        try:
            results[name] = int(value)
        except ValueError:
            try:
                results[name] = float(value)
            except ValueError:
                raise ModelError(f"{name} = {value!r} is not a number") from None
    missing = [name for name in expected if name not in results]
    if missing:
        raise ModelError(f"model printed no {', '.join(missing)}")
    if results.get("assertion_failures", 0) != 0:
        raise ModelError(f"{results['assertion_failures']} assertion failures")
    return results


def run(binary, params_file, plusargs=None, expected=None):
    """Run one case; plusargs is a dict of +name=value arguments."""
    plusargs = dict(plusargs or {})
    if not pathlib.Path(params_file).is_file():
        raise ModelError(f"parameter file {params_file} is missing")
    command = [str(binary), *RUN_FLAGS, f"+params={params_file}",
               *(f"+{name}={value}" for name, value in plusargs.items())]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"the model can't run: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"the model exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    if expected is None:
        expected = WAVE_RESULTS if plusargs.get("mode") == "wave" else LOCK_RESULTS
    results = parse(result.stdout, expected)
    if results.get("locked") == 1 and "lock_time_us" not in results:
        raise ModelError("locked run printed no lock_time_us")
    return results


def main():
    """Compile the model's top and the logic bench's top; print where each binary lies."""
    from concurrent.futures import ThreadPoolExecutor
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            model = pool.submit(compile)
            logic = pool.submit(compile, "logic_tb", [ROOT / "tb" / "logic_tb.sv"], [ROOT / "tb"])
            print(model.result())
            print(logic.result())
    except ModelError as error:
        print(f"simulate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

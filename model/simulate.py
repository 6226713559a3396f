"""Model compile and run"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")
LOCK_RESULTS = ("locked", "timeout_raised", "false_lock", "lock_drops", "band", "boost", "fine",
                "fine_average", "prbs_errors", "prbs_bits", "assertion_failures")
WAVE_RESULTS = ("points", "bits", "assertion_failures")


class ModelError(RuntimeError):
    pass


def compile(build_folder, top="run_top", extra_sources=()):
    """Compile the model, the logic and any extra sources with the given top module."""
    folder = pathlib.Path(build_folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = sorted((ROOT / "model").glob("*.sv"))
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not logic:
        raise ModelError("model/*.sv or rtl/*.sv is missing")
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output),
               *map(str, model), *map(str, logic), *map(str, extra_sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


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


def run(vvp, params_file, plusargs=None, expected=None):
    """Run one case; plusargs is a dict of +name=value arguments."""
    plusargs = dict(plusargs or {})
    if not pathlib.Path(params_file).is_file():
        raise ModelError(f"parameter file {params_file} is missing")
    command = ["vvp", "-n", str(vvp), f"+params={params_file}",
               *(f"+{name}={value}" for name, value in plusargs.items())]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    if expected is None:
        expected = WAVE_RESULTS if plusargs.get("mode") == "wave" else LOCK_RESULTS
    results = parse(result.stdout, expected)
    if results.get("locked") == 1 and "lock_time_us" not in results:
        raise ModelError("locked run printed no lock_time_us")
    return results

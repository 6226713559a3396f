#!/usr/bin/env python3
"""Long model runs outside CI"""

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import simulate  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOCK_LIMIT_US = 50.0
FINE_WINDOW = (16, 111)
HOLD_US = 1000.0
PHASES = 16
SHIFT_STEPS = 16


class SweepError(RuntimeError):
    pass


def read_table(params_file):
    """Ring table rows (Hz) at fine codes 0, 64 and 127 from a model parameter file."""
    rows = {}
    for line in pathlib.Path(params_file).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0].startswith("ring_band_"):
            try:
                rows[int(fields[0][len("ring_band_"):])] = [float(value) for value in fields[2:]]
            except ValueError:
                raise SweepError(f"{params_file}: unreadable line {line!r}") from None
    if sorted(rows) != list(range(16)) or any(len(row) != 3 for row in rows.values()):
        raise SweepError(f"{params_file}: the ring table is not 16 bands of 3 codes")
    return np.array([rows[band] for band in range(16)])


def band_step(table, target=400e6):
    """Relative step between the mid-code frequencies of the two bands around the target."""
    middle = table[:, 1]
    if np.any(np.diff(middle) <= 0):
        raise SweepError("the ring table does not rise from band to band")
    upper = int(np.searchsorted(middle, target))
    if not 1 <= upper <= 15:
        raise SweepError(f"{target / 1e6:.0f} MHz lies outside the bands at mid code")
    return middle[upper] / middle[upper - 1] - 1


def shift_scales(step, steps=SHIFT_STEPS):
    """Ring scales that move the table from one band step down to one band step up."""
    return [(1 + step) ** (k / steps) for k in range(-steps, steps + 1)]


def judge_lock(result, limit=LOCK_LIMIT_US, window=FINE_WINDOW):
    """Reasons a lock run fails: no lock, late lock, errors after lock or a fine code near a rail."""
    reasons = []
    if result.get("locked") != 1:
        return ["no lock"]
    if result["lock_time_us"] > limit:
        reasons.append(f"lock at {result['lock_time_us']:.2f} us")
    if result.get("prbs_errors", 0) != 0:
        reasons.append(f"{result['prbs_errors']} errors after lock")
    if result.get("lock_drops", 0) != 0:
        reasons.append(f"{result['lock_drops']} lock drops")
    if not window[0] <= result["fine"] <= window[1]:
        reasons.append(f"fine code {result['fine']} outside {window[0]} to {window[1]}")
    return reasons


def run_all(vvp, params, cases, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: simulate.run(vvp, params, case), cases))


def report(title, cases, results):
    failures = 0
    for case, result in zip(cases, results):
        reasons = judge_lock(result)
        failures += bool(reasons)
        shown = " ".join(f"{name}={value:.4g}" if isinstance(value, float) else f"{name}={value}"
                         for name, value in case.items())
        state = "pass" if not reasons else "FAIL (" + ", ".join(reasons) + ")"
        lock = f"{result['lock_time_us']:.2f} us" if result.get("locked") == 1 else "none"
        print(f"{title}: {shown}: lock {lock}, fine {result.get('fine')}, "
              f"errors {result.get('prbs_errors')} in {result.get('prbs_bits')} bits: {state}",
              flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--build", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)
    params = pathlib.Path(options.params).resolve()
    print(f"model sweeps with {params}", flush=True)
    vvp = simulate.compile(options.build)

    # hold lock for 1 ms at both offsets
    held = [{"ppm": ppm, "after_lock_us": HOLD_US, "stop_us": HOLD_US + 60} for ppm in (300, -300)]
    failures = report("held", held, run_all(vvp, params, held, options.jobs))

    # lock from 16 reference phases at both offsets
    phased = [{"ppm": ppm, "ref_phase": k / PHASES, "after_lock_us": 5, "stop_us": 60}
              for ppm in (300, -300) for k in range(PHASES)]
    failures += report("phase", phased, run_all(vvp, params, phased, options.jobs))

    # move the ring table across two band steps
    step = band_step(read_table(params))
    print(f"band step near 400 MHz: {100 * step:.2f}%", flush=True)
    shifted = [{"ppm": ppm, "ring_scale": scale, "after_lock_us": 5, "stop_us": 60}
               for ppm in (300, -300) for scale in shift_scales(step)]
    failures += report("shift", shifted, run_all(vvp, params, shifted, options.jobs))

    runs = len(held) + len(phased) + len(shifted)
    print(f"sweep runs = {runs}")
    print(f"sweep failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, simulate.ModelError, OSError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        sys.exit(2)

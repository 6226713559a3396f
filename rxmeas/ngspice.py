"""Transient runs for the command benches"""

import os
import pathlib
import re
import subprocess
import threading

from rxmeas.wrdata import read_wrdata

# ngspice runs that one bench keeps going at once; its threads wait for a slot.
# Eight lets the ring table's eight decks start together, so the lane's block
# measurement, the head of the longest chain of a sign-off run, takes a larger
# share of a loaded machine.
WORKERS = 8
_slots = threading.BoundedSemaphore(WORKERS)

# CPU seconds of every deck this process has run, by the deck's name
_spent = {}
_spent_lock = threading.Lock()


def spent(pattern=".*"):
    """CPU seconds of the decks whose whole names match the pattern."""
    with _spent_lock:
        return sum(seconds for name, seconds in _spent.items() if re.fullmatch(pattern, name))


class BenchError(RuntimeError):
    pass


def ngspice(deck, folder):
    """Run one deck in batch mode in a free slot; return its output, exit code and CPU seconds.

    The CPU time is the run's own, read when it is reaped, so it holds
    while other threads of the bench run decks beside it.
    """
    with _slots:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    name = pathlib.Path(deck).stem
    with _spent_lock:
        _spent[name] = _spent.get(name, 0.0) + cpu
    return output, process.returncode, cpu


def environment():
    """Corner, header and netlist that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def code_sources(name, width, value, vdd, step=None, edge=100e-12):
    """Code bits as the logic's outputs, each a level behind 100 ohm.

    With step = (time, new_value) every bit that changes ramps to its new
    level over one edge time from that instant, as a flop bank would.
    """
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        if step is None:
            lines.append(f"v{name}{bit} {name}{bit}_drv 0 {level:g}")
        else:
            at, after = step
            final = vdd if (after >> bit) & 1 else 0.0
            lines.append(f"v{name}{bit} {name}{bit}_drv 0 "
                         f"pwl(0 {level:g} {at:g} {level:g} {at + edge:g} {final:g})")
        lines.append(f"r{name}{bit} {name}{bit}_drv {name}{bit} 100")
    return lines


def run_deck(env, name, lines, signals, stop, step):
    """Write and run one transient deck; return time and the signals written by wrdata.

    The solver options come from the corner header, and signoff's .spiceinit
    (SPICE_USERINIT_DIR) sets one thread. A run whose operating point
    fails is repeated once with a lower shunt resistance on every node, which
    only eases the Newton start.
    """
    cost = 0.0
    for shunt in ("1e12", "1e10"):
        (output, returncode, cpu), data = run_once(env, name, lines, signals, stop, step, shunt)
        cost += cpu
        if "operating point could not be simulated" not in output:
            break
        print(f"{name}: operating point failed with rshunt={shunt}", flush=True)
    failure = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()]
    if returncode != 0 or failure:
        raise BenchError(f"{name}: ngspice failed: {' | '.join(failure[:5]) or returncode}")
    print(f"{name}: done in {cost:.0f} CPU s", flush=True)
    return read_wrdata(data, list(signals))


def run_once(env, name, lines, signals, stop, step, shunt):
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    vectors = " ".join(signals.values())
    lines = lines + [
        f".tran {step:g} {stop:g}",
        # A shunt on every node (1 Tohm, 10 Gohm on the retry) lets the operating
        # point converge where the latches and the ring's balanced point stall it.
        f".options rshunt={shunt}",
        f".save {vectors}",
        ".control",
        "set wr_vecnames=0",
        "run",
        f"wrdata {data} {vectors}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    if data.exists():
        data.unlink()
    result = ngspice(deck, folder)
    log.write_text(result[0])
    return result, data

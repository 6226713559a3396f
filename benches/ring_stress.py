#!/usr/bin/env python3
"""Ring device stress after the ring bench"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

# Terminal pairs of the lv model card's limits, each as (name, higher terminal, lower terminal)
PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"), ("vdb", "d", "b"), ("vsb", "s", "b"))
TERMINALS = ("d", "g", "s", "b")
MOSFET = re.compile(r"sg13_\w*[np]mos")
PLATE = re.compile(r"xring\.bottom\d+_\d+")
CELL = "ring"

# A plate counts as recovered once it stays above this level. The probe run lasts this long after
# the change, past the 64 ns that the change from band 0 to 15 took at ss and -40 C.
RECOVERY_LEVEL = -0.1
RECOVERY_WINDOW = 100e-9
PROBE_STEP = "40p"

DEVICE_PASS = re.compile(r"^device pass (\d+) from (\S+) s in (\S+)$", re.M)
PASSES_WRITTEN = re.compile(r"^device passes written: (\S+)$", re.M)
WORST_CHANGE = re.compile(r"^worst plate change: pass (\d+), band (\d+) to (\d+), fine (\d+), "
                          r"change at (\S+) s, window (\S+) s", re.M)


class StressError(RuntimeError):
    pass


class Device:
    def __init__(self, name, model, nets):
        self.name = name
        self.model = model
        self.nets = dict(zip(TERMINALS, nets))

    def touches(self, pattern):
        return any(pattern.fullmatch(self.nets[terminal]) for terminal in ("d", "s"))


def logical_lines(text):
    """Lines in lower case with continuations folded in and comments taken out."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"a continuation opens the netlist: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    """Ports and body lines of every subcircuit, by name."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"the subcircuit {current} has no .ends")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise StressError(f"the subcircuit {current} has no .ends")
    return found


def instance(line):
    """Name, nodes and model of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise StressError(f"unparsed instance: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(cells, cell, prefix, ports):
    """Every MOSFET under one instance of a cell, with its terminals as the bench's nets."""
    if cell not in cells:
        raise StressError(f"the netlist has no subcircuit {cell}")
    names, body = cells[cell]
    if len(names) != len(ports):
        raise StressError(f"{prefix} connects {len(ports)} nets to the {len(names)} ports of {cell}")
    mapping = dict(zip(names, ports))

    def net(node):
        if node == "0":
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    devices = []
    for line in body:
        if not line.startswith("x"):
            continue
        name, nodes, model = instance(line)
        if MOSFET.fullmatch(model):
            if len(nodes) != 4:
                raise StressError(f"{prefix}.{name} has {len(nodes)} terminals: {line}")
            devices.append(Device(f"{prefix}.{name}", model, [net(node) for node in nodes]))
        elif model in cells:
            devices += flatten(cells, model, f"{prefix}.{name}", [net(node) for node in nodes])
    return devices


def ring_devices(cells_text, deck_text):
    """Every MOSFET inside the deck's ring instance."""
    cells = subcircuits(logical_lines(cells_text))
    rings = [instance(line) for line in logical_lines(deck_text) if line.startswith("x") and instance(line)[2] == CELL]
    if len(rings) != 1:
        raise StressError(f"the deck holds {len(rings)} instances of {CELL}, not one")
    name, nets, _ = rings[0]
    devices = flatten(cells, CELL, name, nets)
    if not devices:
        raise StressError(f"no MOSFET found inside {name}")
    return devices


def read_raw(path):
    """Vector names and a points by vectors array of a binary ngspice raw file of real data."""
    blob = pathlib.Path(path).read_bytes()
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise StressError(f"{path} is no binary raw file")
    header = blob[:at].decode(errors="replace").split("\n")
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
        names = [header[start + index].split("\t")[2].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise StressError(f"unparsed header in {path}") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data")
    size = count * points
    if len(blob) - at - len(marker) < 8 * size or points < 2:
        raise StressError(f"{path} is cut short")
    data = np.frombuffer(blob, dtype="<f8", count=size, offset=at + len(marker)).reshape(points, count)
    return names, data


def voltages(names, data, nets):
    """Each net's waveform, ground as zeros; a missing net raises."""
    column = {name: index for index, name in enumerate(names)}
    found = {}
    for net in nets:
        if net == "0":
            found[net] = np.zeros(len(data))
        elif f"v({net})" in column:
            found[net] = data[:, column[f"v({net})"]]
        else:
            raise StressError(f"the run holds no vector v({net})")
    return found


def worst_pair(devices, time, waves):
    """Highest terminal pair over the devices: (volts, device, pair, time)."""
    worst = (-1.0, None, None, None)
    for device in devices:
        for pair, high, low in PAIRS:
            across = np.abs(waves[device.nets[high]] - waves[device.nets[low]])
            index = int(np.argmax(across))
            if across[index] > worst[0]:
                worst = (float(across[index]), device, pair, float(time[index]))
    if worst[1] is None:
        raise StressError("no terminal pair was judged")
    return worst


def pass_stress(path, start, devices):
    """Highest terminal pair of one written pass from its start time on."""
    names, data = read_raw(path)
    if names[0] != "time":
        raise StressError(f"{path} has no time scale")
    time = data[:, 0]
    inside = time >= start
    if inside.sum() < 2:
        raise StressError(f"{path} ends before {start} s")
    nets = {device.nets[terminal] for device in devices for terminal in TERMINALS}
    waves = {net: wave[inside] for net, wave in voltages(names, data, nets).items()}
    return worst_pair(devices, time[inside], waves)


def last_below(time, wave, level):
    """Time at which a waveform last rises through a level, the start if it never was below, None if it ends below."""
    below = np.nonzero(wave < level)[0]
    if len(below) == 0:
        return float(time[0])
    last = below[-1]
    if last == len(wave) - 1:
        return None
    fraction = (level - wave[last]) / (wave[last + 1] - wave[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def recovery(time, plates, start, level=RECOVERY_LEVEL):
    """Time after start until every plate stays above the level; None if one ends below it."""
    inside = time >= start
    latest = start
    for wave in plates:
        back = last_below(time[inside], wave[inside], level)
        if back is None:
            return None
        latest = max(latest, back)
    return latest - start


def charge(time, current, start):
    """Integral of a current from start to the end of the run, trapezoidal."""
    inside = time >= start
    if inside.sum() < 2:
        raise StressError(f"no current after {start} s")
    return float(np.trapezoid(current[inside], time[inside]))


def probe_cells(cells_text, switches):
    """The cells with every band switch's bulk led through a 0 V source for each bulk net."""
    lines = logical_lines(cells_text)
    wanted = {device.name.split(".", 1)[1] for device in switches if device.name.count(".") == 1}
    if len(wanted) != len(switches):
        raise StressError("a band switch sits below the ring's own level, where no probe reaches it")
    out = []
    bulks = {}
    inside = False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0] == ".ends" and inside:
            for bulk, probe in bulks.items():
                out.append(f"v{probe} {probe} {bulk} 0")
            inside = False
        elif inside and line.startswith("x") and instance(line)[0] in wanted:
            name, nodes, _ = instance(line)
            probe = bulks.setdefault(nodes[3], f"probe_bulk{len(bulks)}")
            split = line.split()
            if split[4] != nodes[3]:
                raise StressError(f"unparsed band switch: {line}")
            split[4] = probe
            line = " ".join(split)
            wanted.discard(name)
        out.append(line)
    if wanted:
        raise StressError(f"band switches not found in {CELL}: {' '.join(sorted(wanted))}")
    return "\n".join(out) + "\n", [f"i(v.xring.v{probe})" for probe in bulks.values()]


def probe_deck(deck_text, cells_name, change, saved):
    """The bench circuit with the probed cells and one band change in place of the bench's passes."""
    lines = deck_text.splitlines()
    body = []
    skipping = False
    included = 0
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include") and lowered.rstrip("'\"").endswith("cells.spice"):
            line = f".include {cells_name}"
            included += 1
        if lowered.startswith(".control"):
            skipping = True
        if not skipping and lowered != ".end":
            body.append(line)
        if lowered.startswith(".endc"):
            skipping = False
    if included != 1:
        raise StressError(f"the deck includes cells.spice {included} times")

    control = [".control", "let vhi = @vring[dc]"]
    for bit in range(9):
        level = "vhi" if (change["fine"] >> bit) & 1 else "0"
        control += [f"let level = {level}", f"alter @vfine{bit}[pulse] = [ $&level $&level 0 50p 50p 1 2 ]"]
    for bit in range(4):
        before = "vhi" if (change["from"] >> bit) & 1 else "0"
        after = "vhi" if (change["to"] >> bit) & 1 else "0"
        control += [f"let level_before = {before}", f"let level_after = {after}",
                    f"alter @vband{bit}[pulse] = [ $&level_before $&level_after {change['at']} 50p 50p 1 2 ]"]
    stop = change["at"] + RECOVERY_WINDOW
    control += ["save " + " ".join(saved), f"tran {PROBE_STEP} {stop}", "write plate_probe.raw", ".endc", ".end"]
    return "\n".join([lines[0], *body, *control]) + "\n"


def written_files(log_text, folder):
    """Every pass file that the run log names."""
    return [(int(number), float(start), folder / name) for number, start, name in DEVICE_PASS.findall(log_text)]


def written_passes(log_text, folder):
    """The files of the passes that the deck wrote, with their start times."""
    announced = PASSES_WRITTEN.findall(log_text)
    if len(announced) != 1:
        raise StressError("the run log does not say how many passes were written")
    passes = written_files(log_text, folder)
    if not passes or len(passes) != int(float(announced[0])):
        raise StressError(f"the run log names {len(passes)} passes of {announced[0]} written")
    return passes


def worst_change(log_text):
    """The band change that set the worst plate, as the bench ran it."""
    found = WORST_CHANGE.findall(log_text)
    if len(found) != 1:
        raise StressError("the run log names no band change that set the worst plate")
    number, before, after, fine, at, window = found[0]
    return {"pass": int(number), "from": int(before), "to": int(after), "fine": int(fine),
            "at": float(at), "window": float(window)}


def device_check(folder, devices, log_text):
    """Highest terminal pair over every written pass; the pass files are removed once read."""
    worst = (-1.0, None, None, None, None)
    judged = 0
    failures = 0
    passes = written_passes(log_text, folder)
    for number, start, path in passes:
        try:
            volts, device, pair, when = pass_stress(path, start, devices)
            judged += 1
            if volts > worst[0]:
                worst = (volts, device, pair, when, number)
        except (StressError, OSError) as error:
            failures += 1
            print(f"pass {number}: {error}", file=sys.stderr, flush=True)
        finally:
            path.unlink(missing_ok=True)
        print(f"device pass {number}: {judged} judged", flush=True)
    return worst, failures


def plate_probe(folder, deck_text, cells_text, devices, log_text):
    """Bulk charge, highest pair and recovery of the plates' devices through the worst change."""
    change = worst_change(log_text)
    plate_devices = [device for device in devices if device.touches(PLATE)]
    switches = [device for device in plate_devices if "nmos" in device.model]
    if not switches:
        raise StressError("no band switch touches a plate")
    plates = sorted({device.nets[terminal] for device in plate_devices for terminal in ("d", "s")
                     if PLATE.fullmatch(device.nets[terminal])})
    nets = sorted({device.nets[terminal] for device in plate_devices for terminal in TERMINALS})
    cells, probes = probe_cells(cells_text, switches)
    (folder / "plate_probe_cells.spice").write_text(cells)
    saved = [f"v({net})" for net in nets if net != "0"] + probes
    deck = probe_deck(deck_text, "plate_probe_cells.spice", change, saved)
    (folder / "plate_probe.sp").write_text(deck)
    print(f"plate probe: pass {change['pass']}, band {change['from']} to {change['to']}, "
          f"{len(switches)} band switches, {len(plate_devices)} plate devices, {len(plates)} plates", flush=True)
    result = subprocess.run(["ngspice", "-b", "plate_probe.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "plate_probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", result.stdout + result.stderr):
        raise StressError(f"the probe run failed, see {folder / 'plate_probe.log'}")
    raw = folder / "plate_probe.raw"
    try:
        names, data = read_raw(raw)
    finally:
        raw.unlink(missing_ok=True)
    time = data[:, 0]
    column = {name: index for index, name in enumerate(names)}
    missing = [probe for probe in probes if probe not in column]
    if missing:
        raise StressError(f"the probe run holds no {' '.join(missing)}")

    # Bulk current into the switches is the negative of the probe's branch current
    current = -sum(data[:, column[probe]] for probe in probes)
    bulk_fc = 1e15 * charge(time, current, change["at"])
    peak = int(np.argmax(np.abs(current) * (time >= change["at"])))

    inside = time >= change["at"]
    waves = {net: wave[inside] for net, wave in voltages(names, data, nets).items()}
    volts, device, pair, when = worst_pair(plate_devices, time[inside], waves)
    back = recovery(time, [voltages(names, data, [plate])[plate] for plate in plates], change["at"])
    return {"bulk_fc": bulk_fc, "peak_ua": 1e6 * float(current[peak]), "peak_ns": 1e9 * float(time[peak]),
            "pair": (volts, device, pair, when), "recovery": back, "change": change}


def describe(device, pair):
    """A device and the nets of one of its pairs."""
    high, low = {name: (first, second) for name, first, second in PAIRS}[pair]
    return f"|{pair}| of {device.name} ({high} {device.nets[high]}, {low} {device.nets[low]})"


def report(folder, deck="run.sp", log="run.log", cells="cells.spice"):
    """Print the device figures of a ring bench run in its folder."""
    folder = pathlib.Path(folder)
    deck_text = (folder / deck).read_text()
    log_text = (folder / log).read_text()
    try:
        cells_text = (folder / cells).read_text()
        devices = ring_devices(cells_text, deck_text)
        print(f"ring devices: {len(devices)} MOSFETs in {folder / cells}", flush=True)
    except (StressError, OSError) as error:
        print(f"ring devices: {error}", file=sys.stderr, flush=True)
        for _, _, path in written_files(log_text, folder):
            path.unlink(missing_ok=True)
        print("terminal_pair_failures = 1")
        print("plate_probe_failures = 1")
        return

    # Judge every pass that the deck wrote
    try:
        (volts, device, pair, when, number), failures = device_check(folder, devices, log_text)
    except StressError as error:
        print(f"device check: {error}", file=sys.stderr, flush=True)
        for _, _, path in written_files(log_text, folder):
            path.unlink(missing_ok=True)
        failures = 1
    if failures == 0:
        print(f"highest terminal pair: {volts:.4f} V {describe(device, pair)} in pass {number} at {1e9 * when:.3f} ns")
        print(f"terminal_pair_max_v = {volts:.6g}")
    else:
        print(f"terminal_pair_failures = {failures}")

    # Probe the worst band change
    try:
        probe = plate_probe(folder, deck_text, cells_text, devices, log_text)
    except StressError as error:
        print(f"plate probe: {error}", file=sys.stderr, flush=True)
        print("plate_probe_failures = 1")
        return
    volts, device, pair, when = probe["pair"]
    print(f"plate bulk current peaks at {probe['peak_ua']:.1f} uA at {probe['peak_ns']:.3f} ns")
    print(f"plate_bulk_charge_fc = {probe['bulk_fc']:.6g}")
    print(f"highest pair on a plate device: {volts:.4f} V {describe(device, pair)} at {1e9 * when:.3f} ns")
    print(f"plate_pair_max_v = {volts:.6g}")
    if probe["recovery"] is None:
        print(f"a plate is still below {RECOVERY_LEVEL} V {1e9 * RECOVERY_WINDOW:.0f} ns after the change")
        print("plate_recovery_failures = 1")
    else:
        print(f"plate_recovery_ns = {1e9 * probe['recovery']:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring stress: missing environment: SIGNOFF_DIR", file=sys.stderr)
        sys.exit(1)
    try:
        report(folder, *sys.argv[1:2])
    except (StressError, OSError) as error:
        print(f"ring stress: {error}", file=sys.stderr)
        sys.exit(1)

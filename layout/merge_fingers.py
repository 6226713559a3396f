#!/usr/bin/env python3
"""Parallel transistor merge of an extracted netlist"""

import argparse
import collections
import pathlib
import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")
# name of the per-finger copy that the merged file carries for mismatch runs
FINGERS_SUFFIX = "_fingers"


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(text):
    """Lines with their '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(line):
    """Name, nets, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[5] not in TRANSISTORS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed transistor parameter '{word}' in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """Merge every group of equal transistors that share their nets into one device of
    multiplicity m; return the new text, the transistors read and the devices written.

    The group keeps its width and fingers and takes m, because the kit's model
    divides a device's gate fringe capacitance by its finger count, so summing
    fingers into ng would lose about a third of a pair's gate capacitance.
    """
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one .subckt ... .ends")

    groups = collections.OrderedDict()
    kept = []
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            kept.append(line)
            continue
        if line[0].upper() not in "XCR":
            raise NetlistError(f"unexpected line: {line}")
        device = transistor(line) if line[0].upper() == "X" else None
        if device is None:
            kept.append(line)
            continue

        # Orient each device with its source and drain nets in name order
        name, (drain, gate, source, bulk), model, parameters = device
        if "m" in parameters:
            raise NetlistError(f"transistor already multiplied: {line}")
        junctions = {key: value(parameters.get(key, "0")) for key in JUNCTIONS}
        if drain > source:
            drain, source = source, drain
            junctions = {"ad": junctions["as"], "as": junctions["ad"],
                         "pd": junctions["ps"], "ps": junctions["pd"]}
        key = (model, drain, gate, source, bulk, value(parameters["w"]), value(parameters["l"]),
               int(value(parameters.get("ng", "1"))), parameters.get("pre_layout", "1"))
        group = groups.setdefault(key, {"count": 0, **dict.fromkeys(JUNCTIONS, 0.0)})
        group["count"] += 1
        for junction in JUNCTIONS:
            group[junction] += junctions[junction]

    # Write one device a group, with the mean junctions of its members
    merged = []
    for number, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, bulk, width, length, fingers, pre_layout = key
        count = group["count"]
        merged.append(f"Xmerged{number} {drain} {gate} {source} {bulk} {model} "
                      f"w={width:.6g} l={length:.6g} ng={fingers} m={count} "
                      + " ".join(f"{junction}={group[junction] / count:.6g}" for junction in JUNCTIONS)
                      + f" pre_layout={pre_layout}")
    transistors = sum(group["count"] for group in groups.values())
    body = lines[:starts[0] + 1] + merged + kept + lines[ends[0]:]
    return "\n".join(body) + "\n", transistors, len(groups)


def per_finger(text, suffix=FINGERS_SUFFIX):
    """The extraction's one subcircuit unchanged but renamed with the suffix.

    The kit draws width and length mismatch once a device instance, so a
    merged device of m fingers carries one finger's draw over all of them and
    overstates a mismatch figure. Mismatch runs take this copy instead.
    """
    lines = joined_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one .subckt ... .ends")
    head, tail = lines[starts[0]].split(), lines[ends[0]].split()
    if len(head) < 2:
        raise NetlistError(f"unnamed subcircuit: {lines[starts[0]]}")
    name = head[1]
    if len(tail) > 1 and tail[1] != name:
        raise NetlistError(f".ends {tail[1]} closes .subckt {name}")
    for line in lines[starts[0] + 1:ends[0]]:
        if line.strip() and not line.startswith("*") and line[0].upper() not in "XCR":
            raise NetlistError(f"unexpected line: {line}")
    body = ([" ".join([head[0], name + suffix] + head[2:])] + lines[starts[0] + 1:ends[0]]
            + [f".ends {name}{suffix}"])
    return "\n".join(body) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    if not arguments.source.is_file():
        raise NetlistError(f"no extracted netlist at {arguments.source}")
    source = arguments.source.read_text()
    text, transistors, devices = merge(source)
    fingers = per_finger(source)
    header = (f"* {arguments.target.name}: generated by layout/merge_fingers.py from "
              f"{arguments.source.name}, {transistors} transistors merged into {devices} devices\n")
    copy = (f"\n* the same extraction one device a finger, for mismatch runs only\n")
    arguments.target.write_text(header + text + copy + fingers)
    name = fingers.split()[1]
    print(f"merged {transistors} transistors of {arguments.source} into {devices} devices "
          f"in {arguments.target}, with the per-finger copy {name}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)

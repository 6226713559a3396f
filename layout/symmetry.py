#!/usr/bin/env python3
"""Wiring capacitance balance of the drawn CTLE"""

import argparse
import collections
import pathlib
import sys

# Net pairs that must carry the same wiring load, and the largest difference
# against the pair's mean
PAIRS = (("inp", "inn"), ("midp", "midn"), ("outp", "outn"), ("tail1p", "tail1n"), ("tail2p", "tail2n"))
LIMIT = 0.10


class ExtractionError(ValueError):
    pass


def net_capacitance(text):
    """Wiring capacitance of every net in fF, each capacitor counted on both of its nets."""
    totals = collections.Counter()
    count = 0
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise ExtractionError(f"unparsed capacitor: {line}") from None
        if value < 0 or len(words) != 4:
            raise ExtractionError(f"unparsed capacitor: {line}")
        totals[words[1]] += value * 1e15
        totals[words[2]] += value * 1e15
        count += 1
    if not count:
        raise ExtractionError("the netlist holds no parasitic capacitor")
    return totals


def imbalance(totals, positive, negative):
    """Both nets' capacitance and their difference against the mean."""
    for net in (positive, negative):
        if totals.get(net, 0.0) <= 0:
            raise ExtractionError(f"net {net} carries no wiring capacitance in the extraction")
    first, second = totals[positive], totals[negative]
    return first, second, abs(first - second) / ((first + second) / 2)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        raise ExtractionError(f"no extracted netlist at {arguments.netlist}")
    totals = net_capacitance(arguments.netlist.read_text())

    # Judge every pair before the verdict
    worst = None
    for positive, negative in PAIRS:
        first, second, difference = imbalance(totals, positive, negative)
        print(f"{positive} {first:.2f} fF, {negative} {second:.2f} fF, difference {100 * difference:.1f}%")
        if worst is None or difference > worst[0]:
            worst = (difference, positive, negative)
    print(f"worst pair {worst[1]}/{worst[2]}: {100 * worst[0]:.1f}% (at most {100 * LIMIT:.0f}%)")
    return 0 if worst[0] <= LIMIT else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ExtractionError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        sys.exit(2)

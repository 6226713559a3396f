"""Drawn blocks in the netlist that a bench is handed"""

import re

from rxmeas.ngspice import BenchError

# Drawn blocks and the schematic subcircuit that only their schematic calls
DRAWN = {"ctle": "ctle_stage"}


def subcircuit(text, cell):
    """Lines of one subcircuit, continuations folded in."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                if lines:
                    raise BenchError(f"the netlist defines {cell} twice")
                inside = True
                lines.append(line)
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif words and words[0].lower() == ".subckt":
            raise BenchError(f"the subcircuit {cell} has no .ends")
        elif words and words[0].lower() == ".ends":
            inside = False
            lines.append(line)
        else:
            lines.append(line)
    if not lines:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    return lines[1:-1]


def extracted_cell(text, cell):
    """Transistors, parasitic capacitors and their sum in fF of a drawn block's extraction.

    A block that still calls its schematic's inner subcircuit, or carries no
    parasitic capacitance, is its schematic, and the bench must not run on it.
    """
    body = [line for line in subcircuit(text, cell) if line.strip() and not line.startswith("*")]
    inner = DRAWN[cell]
    if any(line.split()[-1] == inner for line in body if line[0] in "Xx"):
        raise BenchError(f"{cell} is its schematic (it calls {inner}), not its extraction")
    transistors = [line for line in body if line[0] in "Xx" and re.search(r"\ssg13_lv_[np]mos\s", line)]
    capacitors = [line for line in body if line[0] in "Cc"]
    total = 0.0
    for line in capacitors:
        words = line.split()
        try:
            total += float(words[3])
        except (IndexError, ValueError):
            raise BenchError(f"unparsed parasitic capacitor in {cell}: {line}") from None
    if not capacitors or total <= 0:
        raise BenchError(f"{cell} carries no parasitic capacitance, so it is not an extraction")
    return len(transistors), len(capacitors), total * 1e15


def require_extracted(env):
    """Print what each drawn block is simulated from, and fail on a schematic."""
    with open(env["netlist"]) as netlist:
        text = netlist.read()
    for cell in DRAWN:
        transistors, capacitors, femtofarads = extracted_cell(text, cell)
        print(f"{cell}: extracted netlist in {env['netlist']}, {transistors} transistors, "
              f"{capacitors} parasitic capacitors, {femtofarads:.0f} fF", flush=True)

# CTLE layout

import os

import pya

TECH = "sg13g2"
GDS = "build/gds/ctle.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = 25

# Cuts between metals
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.42),
}
# Device sizes that set the heights
# The tail fingers, the pair fingers and the loads were 1.6 um, 4 um and 8 um by 8.86 um, and every
# height above them rises by what they grew.
TAIL_FINGER = 3.84
TAIL_LENGTH = 0.9
PAIR_FINGER = 8.0
LOAD = (11.3, 12.62)
TAIL_PITCH = TAIL_FINGER + 3.0
PAIR_RISE = 9 * (TAIL_FINGER - 1.6)
OUTPUT_RISE = PAIR_RISE + PAIR_FINGER - 4.0
SUPPLY_RISE = OUTPUT_RISE + LOAD[1] - 8.86


def raised(low, high, rise):
    return (round(low + rise, 3), round(high + rise, 3))


# Heights of the input section and the supply straps
BUS = {"srcn": raised(91.2, 92.2, PAIR_RISE), "srcp": raised(92.6, 93.6, PAIR_RISE),
       "inn": raised(94.8, 95.5, PAIR_RISE), "inp": raised(96.7, 97.4, PAIR_RISE),
       "outn": raised(102.5, 103.5, OUTPUT_RISE), "outp": raised(104.7, 105.7, OUTPUT_RISE)}
INPUT_Y = 98.3 + PAIR_RISE
VDD = raised(113.6, 119.6, SUPPLY_RISE)
VSS = (73.5, 79.5)
# Heights of the output tap lines
TAP = {"outp": raised(108.5, 109.3, OUTPUT_RISE), "outn": raised(110.9, 111.7, OUTPUT_RISE)}
# Least spacing between two nets
SPACING = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.6, "TopMetal1": 1.64}

layout = pya.Layout()
layout.technology_name = TECH
top = layout.create_cell("ctle")
wires = {metal: {} for metal in SPACING}


def snap(value):
    return round(value / 0.005) * 0.005


def draw(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def wire(metal, net, x1, y1, x2, y2):
    box = draw(metal, x1, y1, x2, y2)
    wires[metal].setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
    return box


def label(metal, net, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, LABEL)).insert(pya.DText(net, snap(x), snap(y)))


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def shapes_of(cell, name, dx, dy):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(dx, dy) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


# Place one NMOS unit
# Source strips take their vias in the lower half of the fingers and drain strips in the upper half.
def mos(x, y, fingers, finger, length, gate, source, drain):
    cell = device("nmos", x, y, w=f"{fingers * finger:.3f}u", l=f"{length}u", ng=fingers)
    strips = shapes_of(cell, "Metal1", x, y)
    gates = shapes_of(cell, "GatPoly", x, y)
    right = shapes_of(cell, "Activ", x, y)[-1].right
    bands = {"G": (y - 0.58, y - 0.2), "S": (y + 0.1, y + finger / 2 - 0.15), "D": (y + finger / 2 + 0.15, y + finger - 0.05)}

    # Tie the gates
    draw("GatPoly", gates[0].left, y - 0.6, gates[-1].right, y - 0.18)
    count = int((gates[-1].right - gates[0].left - 0.32) // 0.4) + 1
    start = (gates[0].left + gates[-1].right) / 2 - (count - 1) * 0.2
    for index in range(count):
        centre = start + index * 0.4
        draw("Cont", centre - 0.08, y - 0.47, centre + 0.08, y - 0.31)
    wire("Metal1", gate, gates[0].left, y - 0.535, gates[-1].right, y - 0.245)

    # Pad the strips for their vias
    for index, strip in enumerate(strips):
        band = bands["S" if index % 2 == 0 else "D"]
        net = source if index % 2 == 0 else drain
        centre = strip.center().x
        wire("Metal1", net, centre - 0.145, band[0], centre + 0.145, band[1])

    # Run one rail for each terminal
    for key, net in (("G", gate), ("S", source), ("D", drain)):
        wire("Metal2", net, x, bands[key][0], right, bands[key][1])
    return right, bands


# Tie the substrate along a row
def ptap(x1, x2, y):
    cell = device("ptap1", x1, y, w=f"{x2 - x1:.3f}u", l="1u")
    metal = shapes_of(cell, "Metal1", x1, y)[0]
    wire("Metal1", "vss", metal.left, metal.bottom, metal.right, metal.top)
    wire("Metal2", "vss", x1, metal.bottom, x1 + 2.4, metal.top)
    wire("Metal2", "vss", x2 - 2.4, metal.bottom, x2, metal.top)
    return metal


def rppd(x, y, width, length):
    cell = device("rppd", x, y, w=f"{width}u", l=f"{length}u", b=0)
    return shapes_of(cell, "Metal1", x, y)


# Fill a box with cuts
def cut_array(cut, size, space, box):
    columns = int((box.width() + space + 1e-6) // (size + space))
    rows = int((box.height() + space + 1e-6) // (size + space))
    x0 = snap(box.center().x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(box.center().y - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            left, bottom = x0 + column * (size + space), y0 + row * (size + space)
            draw(cut, left, bottom, left + size, bottom + size)


# Drop cuts where two wires of one net overlap
def connect():
    for (lower, upper), (cut, size, space, enclosure) in CUTS.items():
        for net, region in wires[lower].items():
            if net not in wires[upper]:
                continue
            inner = (region.merged() & wires[upper][net].merged()).sized(-int(round(enclosure / layout.dbu)))
            for polygon in inner.each():
                cut_array(cut, size, space, polygon.bbox().to_dtype(layout.dbu))


# Stop on two nets that come too close
def check():
    for metal, nets in wires.items():
        grown = {net: region.merged().sized(int(round(SPACING[metal] / 2 / layout.dbu)) - 1) for net, region in nets.items()}
        names = sorted(grown)
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                touch = grown[net] & grown[other]
                if not touch.is_empty():
                    raise RuntimeError(f"{metal}: {net} and {other} meet at {touch.bbox().to_dtype(layout.dbu)}")


# Draw one stage about its axis
def stage(cx, nets):
    def net(name):
        return nets.get(name, nets["prefix"] + name)

    srcp, srcn, iref = net("srcp"), net("srcn"), net("iref")
    half = 26.45

    # Place the zero capacitor halves
    for side, top_net, bottom_net in ((-1, srcp, srcn), (1, srcn, srcp)):
        origin = cx - 25.85 if side < 0 else cx + 1.4
        device("cmim", origin, 0, w="24.45u", l="24.45u")
        wire("Metal5", bottom_net, origin - 0.6, -0.6, origin + 25.05, 25.05)
        plate_tab = cx + side * 7.75
        via_tab = cx + side * 18.75
        wire("Metal5", bottom_net, plate_tab - 1.25, 24.0, plate_tab + 1.25, 28.95)
        wire("TopMetal1", top_net, via_tab - 1.25, 22.5, via_tab + 1.25, 28.95)
        wire("Metal5", top_net, via_tab - 1.25, 25.65, via_tab + 1.25, 28.95)
    wire("Metal4", srcp, cx - 22, 25.75, cx + 22, 27.05)
    wire("Metal4", srcn, cx - 22, 27.65, cx + 22, 28.95)

    # Run the boost code buses
    for bit in range(3):
        wire("Metal2", net(f"sw{bit}"), cx - half, 29.6 + bit, cx + half, 30.2 + bit)

    # Stack the degeneration string
    # Keep the units 1.8 um apart, because at 2 um their pSD and EXTBlock leave a 0.18 um gap (pSD.b, EXTB.b).
    taps = {}
    columns = ((-1, [srcp, net("seg0"), net("seg1"), net("mid1"), net("seg2")]),
               (1, [srcn, net("mid2c"), net("mid2b"), net("mid2a"), net("seg2")]))
    for side, nodes in columns:
        x = cx - 12 if side < 0 else cx + 8
        for unit in range(4):
            bottom, upper = rppd(x, 47.3 - 1.8 * unit, 4, 0.6)
            if unit == 0:
                taps[nodes[0]] = wire("Metal1", nodes[0], upper.left, upper.bottom, upper.right, upper.top + 0.5)
            low = bottom.bottom - 0.64 if unit < 3 else bottom.bottom - 0.5
            taps[nodes[unit + 1]] = wire("Metal1", nodes[unit + 1], bottom.left, low, bottom.right, bottom.top)
    for node, x1, x2 in ((srcp, -16.5, -8), (srcn, 2.0, 16.5), (net("seg0"), -12, -0.5), (net("seg1"), -12, -0.5), (net("seg2"), -12, 12)):
        wire("Metal2", node, cx + x1, taps[node].bottom, cx + x2, taps[node].top)

    # Place the bypass switches
    # Every source and drain jumper is 0.8 um wide and every tap 0.8 um tall or more, so that each end takes at
    # least 2 by 2 Via2 cuts. The 2-finger sw2 is too narrow for two such jumpers, so its drain rail runs on past it.
    switch_y = 33.5
    switches = (("sw1", cx - 10.0, 4, "seg1", "seg2", 0.34, 1.44), ("sw0", cx - 6.0, 8, "seg0", "seg1", 3.48, 2.38),
                ("sw2", cx + 2.0, 2, "seg2", "srcn", 1.2, 0.1))
    for code, x, fingers, drain, source, drain_x, source_x in switches:
        right, bands = mos(x, switch_y, fingers, 5.0, 0.13, net(code), net(source), net(drain))
        if x + drain_x + 0.9 > right:
            wire("Metal2", net(drain), right, bands["D"][0], x + drain_x + 0.9, bands["D"][1])
        wire("Metal3", net(code), x + 0.1, 29.6, x + 0.5, bands["G"][1])
        wire("Metal3", net(drain), x + drain_x, bands["D"][0], x + drain_x + 0.8, taps[net(drain)].top)
        wire("Metal3", net(source), x + source_x, bands["S"][0], x + source_x + 0.8, taps[net(source)].top)
    ptap(cx - 22, cx + 22, 39.1)

    # Build the tail array
    tail_y = 51.5
    pattern = ["AB", "BA", "AB", "BA", "D", "AB", "BA", "AB", "BA"]
    for row, kinds in enumerate(pattern):
        y = tail_y + TAIL_PITCH * row
        ptap(cx - 22, cx + 22, y - 2.3)
        if kinds == "D":
            _, bands = mos(cx - 3.99, y, 6, TAIL_FINGER, TAIL_LENGTH, iref, "vss", iref)
            mos(cx - 20.5, y, 11, TAIL_FINGER, TAIL_LENGTH, "vss", "vss", "vss")
            right, _ = mos(cx + 6.1, y, 11, TAIL_FINGER, TAIL_LENGTH, "vss", "vss", "vss")
            for edge, end in ((cx - 20.5, cx - 22), (right, cx + 22)):
                wire("Metal2", "vss", end, bands["G"][0], edge, bands["G"][1])
                wire("Metal2", "vss", end, bands["D"][0], edge, bands["D"][1])
        else:
            for column, kind in enumerate(kinds):
                mos(cx - 20.5 if column == 0 else cx + 1.0, y, 15, TAIL_FINGER, TAIL_LENGTH, iref, "vss", srcp if kind == "A" else srcn)
            wire("Metal2", iref, cx - 1.1, y - 0.58, cx + 1.1, y - 0.2)
        wire("Metal2", "vss", cx - 22, y + 0.1, cx + 22, y + TAIL_FINGER / 2 - 0.15)
    top_row = tail_y + TAIL_PITCH * 8
    ptap(cx - 22, cx + 22, top_row + TAIL_FINGER + 0.7)
    for side in (-1, 1):
        wire("Metal3", "vss", cx + side * 19.6, 39.1, cx + side * 22, INPUT_Y + PAIR_FINGER + 4.8)
        wire("Metal3", srcp, cx + side * (15 if side < 0 else 6) - 1.5, tail_y, cx + side * (15 if side < 0 else 6) + 1.5, top_row + TAIL_FINGER)
        wire("Metal3", srcn, cx + side * (6 if side < 0 else 15) - 1.5, tail_y, cx + side * (6 if side < 0 else 15) + 1.5, top_row + TAIL_FINGER)
    wire("Metal3", iref, cx - 0.6, tail_y - 0.58, cx + 0.6, top_row - 0.2)

    # Join the source trunks
    # Jog each trunk outwards below the input pair, because the pair's source jumpers fill the trunk columns from the source buses up.
    wire("Metal3", srcp, cx - 16.5, 25.75, cx - 13.5, 90.7 + PAIR_RISE)
    wire("Metal3", srcn, cx + 13.5, 27.65, cx + 16.5, 90.7 + PAIR_RISE)
    wire("Metal3", srcp, cx - 19.3, 89.0 + PAIR_RISE, cx - 16.3, BUS["srcp"][1])
    wire("Metal3", srcn, cx + 16.3, 89.0 + PAIR_RISE, cx + 19.3, BUS["srcn"][1])
    wire("Metal4", srcp, cx - 22, 60.0, cx + 22, 62.0)
    wire("Metal4", srcn, cx - 22, 65.0, cx + 22, 67.0)
    wire("Metal4", iref, cx - half, 82.0, cx + 0.6, 83.0)

    # Interleave the input pair
    # Keep each differential pair of buses 1.2 um apart, because at 0.4 um midp and midn coupled by 15 fF.
    wire("Metal2", srcn, cx - 17.7, BUS["srcn"][0], cx + 19.3, BUS["srcn"][1])
    wire("Metal2", srcp, cx - 19.3, BUS["srcp"][0], cx + 17.7, BUS["srcp"][1])
    wire("Metal2", net("inn"), cx - half, BUS["inn"][0], cx + 17.7, BUS["inn"][1])
    wire("Metal2", net("inp"), cx - half, BUS["inp"][0], cx + 17.7, BUS["inp"][1])
    wire("Metal2", net("outn"), cx - 17.7, BUS["outn"][0], cx + 17.7, BUS["outn"][1])
    wire("Metal2", net("outp"), cx - 17.7, BUS["outp"][0], cx + 17.7, BUS["outp"][1])
    for unit, kind in enumerate("DABBAABBAABBAD"):
        x = cx - 20.67 + 3.0 * unit

        # Tie the end dummies to the vss trunks under them
        if kind == "D":
            mos(x, INPUT_Y, 4, PAIR_FINGER, 0.13, "vss", "vss", "vss")
            continue
        roles = ("inp", "srcp", "outn") if kind == "A" else ("inn", "srcn", "outp")
        gate, source, drain = (net(role) for role in roles)
        right, bands = mos(x, INPUT_Y, 4, PAIR_FINGER, 0.13, gate, source, drain)
        wire("Metal3", source, x + 0.15, BUS[roles[1]][0], x + 0.95, bands["S"][1])
        wire("Metal3", drain, x + 0.15, bands["D"][0], x + 0.95, BUS[roles[2]][1])
        wire("Metal3", gate, x + 1.35, BUS["inn"][0], x + 2.15, bands["G"][1])
    ptap(cx - 22, cx + 22, INPUT_Y + PAIR_FINGER + 3.8)

    # Place the load resistors
    # Each output jumper overlaps the nearest drain jumper of its own net, because the two would otherwise stand closer than Metal3 spacing.
    # Each terminal pad covers the whole contact and runs 0.57 um past it, so that it takes two rows of cuts on every layer.
    for side, role in ((-1, "outp"), (1, "outn")):
        x = cx - 7 - LOAD[0] if side < 0 else cx + 7
        jumper = sorted((cx + side * 14.0, cx + side * 16.5))
        bottom, upper = rppd(x, INPUT_Y + PAIR_FINGER + 6.0, *LOAD)
        low = (bottom.left, bottom.bottom - 0.57, bottom.right, bottom.top)
        high = (upper.left, upper.bottom, upper.right, upper.top + 0.57)
        for metal in ("Metal1", "Metal2", "Metal3"):
            wire(metal, net(role), *low)
        for metal in ("Metal1", "Metal2"):
            wire(metal, "vdd", *high)
        wire("Metal3", net(role), jumper[0], BUS[role][0], jumper[1], low[3])
        wire("Metal3", "vdd", high[0], high[1], high[2], VDD[1])

        # Tap the output at the load's own terminal
        # The riser is a dead end on the terminal pad and carries no current, so the drop along the jumper
        # and the bus stays out of the output.
        inner = low[2] if side < 0 else low[0]
        riser = sorted((inner, inner - side * 0.8))
        wire("Metal3", net(role), riser[0], low[1], riser[1], TAP[role][1])
        wire("Metal4", net(role), cx - 10.85, TAP[role][0], cx + half, TAP[role][1])


# Floorplan
stage(0.0, {"prefix": "s1_", "inp": "inp", "inn": "inn", "outp": "midp", "outn": "midn",
            "srcp": "tail1p", "srcn": "tail1n", "iref": "i_ctle1", "sw0": "sw0", "sw1": "sw1", "sw2": "sw2"})
stage(58.9, {"prefix": "s2_", "inp": "midp", "inn": "midn", "outp": "outp", "outn": "outn",
             "srcp": "tail2p", "srcn": "tail2n", "iref": "i_ctle2", "sw0": "sw0", "sw1": "sw1", "sw2": "sw2"})

# Interstage route
wire("Metal4", "midp", 26.45, TAP["outp"][0], 28.0, TAP["outp"][1])
wire("Metal4", "midn", 26.45, TAP["outn"][0], 31.9, TAP["outn"][1])
wire("Metal2", "midp", 27.0, BUS["inp"][0], 32.45, BUS["inp"][1])
wire("Metal2", "midn", 30.9, BUS["inn"][0], 32.45, BUS["inn"][1])
wire("Metal3", "midp", 27.0, BUS["inp"][0], 28.0, TAP["outp"][1])
wire("Metal3", "midn", 30.9, BUS["inn"][0], 31.9, TAP["outn"][1])
for bit in range(3):
    wire("Metal2", f"sw{bit}", 26.45, 29.6 + bit, 32.45, 30.2 + bit)

# Supply straps
# Each stage has its own vdd strap on Metal4, fed only at its axis from the TopMetal1 bar through a Metal5 pad.
# The loads then draw their current symmetrically from the axis, and no current of the other stage passes
# between them. Keep Metal5 off the rest of the vdd strap, or the bar would drop cuts along its whole length.
for metal in ("Metal4", "Metal5"):
    wire(metal, "vss", -40.0, VSS[0], 85.35, VSS[1])
wire("Metal4", "vdd", -40.0, VDD[0], 29.4, VDD[1])
wire("Metal4", "vdd", 30.0, VDD[0], 85.35, VDD[1])
for axis in (0.0, 58.9):
    wire("Metal5", "vdd", axis - 2.0, VDD[0], axis + 2.0, VDD[1])
wire("TopMetal1", "vdd", -40.0, VDD[0], 85.35, VDD[1])

# Boost code inverters
inverter_y = 35.0
ptap(-37.5, -28.5, inverter_y - 1.5)
ntap = device("ntap1", -39.5, inverter_y + 3.3, w="11u", l="1u")
metal = shapes_of(ntap, "Metal1", -39.5, inverter_y + 3.3)[0]
wire("Metal1", "vdd", metal.left, metal.bottom, metal.right, metal.top)
draw("NWell", -39.8, inverter_y + 1.19, -28.2, inverter_y + 4.54)
for bit in range(3):
    x = -35.0 + 2.5 * bit
    device("nmos", x, inverter_y, w="0.5u", l="0.13u", ng=1)
    device("pmos", x, inverter_y + 1.5, w="1u", l="0.13u", ng=1)
    draw("GatPoly", x + 0.34, inverter_y + 0.5, x + 0.47, inverter_y + 1.5)
    draw("GatPoly", x - 0.35, inverter_y + 0.8, x + 0.47, inverter_y + 1.2)
    draw("Cont", x - 0.25, inverter_y + 0.92, x - 0.09, inverter_y + 1.08)
    draw("Metal1", x + 0.07, inverter_y - 1.0, x + 0.23, inverter_y + 0.5)
    draw("Metal1", x + 0.07, inverter_y + 1.5, x + 0.23, inverter_y + 3.6)
    draw("Metal1", x + 0.58, inverter_y, x + 0.74, inverter_y + 2.5)
    wire("Metal1", f"boost{bit}", x - 0.35, inverter_y + 0.85, x + 0.05, inverter_y + 1.15)
    wire("Metal1", f"sw{bit}", x + 0.5, inverter_y + 0.8, x + 0.8, inverter_y + 1.2)
    wire("Metal2", f"boost{bit}", x - 0.4, inverter_y + 0.8, x + 0.1, inverter_y + 1.2)
    wire("Metal2", f"sw{bit}", x + 0.45, inverter_y + 0.8, x + 0.85, inverter_y + 1.2)
    wire("Metal3", f"boost{bit}", x - 0.4, inverter_y + 0.8, x + 0.1, inverter_y + 5.0 + 1.5 * bit)
    wire("Metal3", f"sw{bit}", x + 0.45, 29.6 + bit, x + 0.85, inverter_y + 1.2)
    wire("Metal2", f"sw{bit}", x + 0.45, 29.6 + bit, -26.45, 30.2 + bit)
    label("Metal3", f"boost{bit}", x - 0.15, inverter_y + 4.6 + 1.5 * bit)
wire("Metal2", "vss", -37.5, inverter_y - 1.42, -36.5, inverter_y - 0.58)
wire("Metal3", "vss", -37.5, inverter_y - 1.42, -36.5, VSS[1])
wire("Metal2", "vdd", -39.5, inverter_y + 3.38, -38.5, inverter_y + 4.22)
wire("Metal3", "vdd", -39.5, inverter_y + 3.38, -38.5, VDD[1])

# Ports
label("Metal2", "inp", -26.0, sum(BUS["inp"]) / 2)
label("Metal2", "inn", -26.0, sum(BUS["inn"]) / 2)
label("Metal4", "outp", 84.9, sum(TAP["outp"]) / 2)
label("Metal4", "outn", 84.9, sum(TAP["outn"]) / 2)
label("Metal3", "midp", 27.5, 100.0 + PAIR_RISE)
label("Metal3", "midn", 31.4, 99.0 + PAIR_RISE)
label("Metal4", "i_ctle1", -26.0, 82.5)
label("Metal4", "i_ctle2", 32.9, 82.5)
label("Metal3", "tail1p", -15.0, 80.0)
label("Metal3", "tail1n", 15.0, 80.0)
label("Metal3", "tail2p", 43.9, 80.0)
label("Metal3", "tail2n", 73.9, 80.0)
label("TopMetal1", "vdd", -39.0, sum(VDD) / 2)
label("Metal4", "vss", -39.0, sum(VSS) / 2)

connect()
check()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")

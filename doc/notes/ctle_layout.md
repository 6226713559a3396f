# CTLE layout

The CTLE is the one drawn block of the slice. `layout/ctle.py` places the kit's PCells (library SG13_dev) and draws every wire as a plain box. `make gds` runs it to write `build/gds/ctle.gds`, and `make layout` goes on to extract and merge the result. The GDS is built, never committed, and `make build` draws it before the sign-off. The cell is 125.35 µm by 148.1 µm (18567 µm²).

![CTLE layout](../ctle_layout.png)

## Floorplan

The two stages stand side by side, stage 1 on the left with its axis at x = 0 and stage 2 with its axis at x = 58.9 µm. The boost code inverters sit left of stage 1. Each stage is mirrored about its own axis, with the p half (inp, srcp) on the left and the n half on the right. From the bottom up a stage holds the two MIM halves, the boost code buses, the bypass switches, the degeneration string, the tail array, the input pair and the two loads.

| Device | Drawn as | Placement |
|---|---|---|
| Tails (Xtailp, Xtailn) | 8 units each of 15 fingers, 3.84 µm by 0.9 µm | eight rows alternating AB and BA, so both tails share the array's centroid |
| Tail diode | one unit of 6 fingers | centre row of the tail array, between two 11-finger dummies tied to vss |
| Input pair | 6 units each of 4 fingers, 8 µm by 0.13 µm, and 2 dummy units | one row D A B B A A B B A A B B A D on the axis |
| Degeneration string | 8 rppd units of 4 µm by 0.6 µm | fixed unit, seg0, seg1a and seg1b left of the axis, seg2a to seg2d mirrored on the right, seg2 closing the string at the bottom |
| Bypass switches | one unit each, 5 µm fingers (8, 4 and 2) | one row under the string, sw0 and sw1 under the left column, sw2 right of the axis |
| Zero capacitor | two cmim of 24.45 µm by 24.45 µm | mirrored below the stage, opposite plates on each source |
| Loads | rppd 11.3 µm by 12.62 µm | above the input pair either side of the axis, 7 µm from it, under the vdd strap |
| Boost inverters | nmos 0.5 µm, pmos 1 µm | left of stage 1, the PMOS in one well with its own ntap |

A ptap row runs under and over every tail row, over the switches and over the input pair, and another under the inverters. Every dummy has all its terminals on vss, so LVS drops it. The two dummies of the input pair stand at the ends of the row on the same 3 µm pitch, over the vss trunks, and their rails tie to those trunks.

The input pair row spans 41.3 µm with its dummies, so its outer units stand over the columns of the two outer source trunks. Each trunk therefore stops under the source buses and jogs outwards by 2.8 µm, between the pair and the vss trunk, before it climbs to its own bus. Each load's output jumper overlaps the nearest drain jumper of its own net.

Every bypass switch reaches the string through jumpers 0.8 µm wide, and every string tap is at least 0.8 µm tall, so each source and drain has 10 Via2 cuts at the switch and 4 at the string. The drain rail of the 2-finger sw2 runs 0.8 µm past the device to make room for its second jumper.

Each metal has one direction. Metal1 stays inside the devices, Metal2 carries the horizontal rails and buses, Metal3 the vertical trunks and jumpers, and Metal4 the straps and the output tap lines. Metal5 doubles the vss strap and forms the MIM bottom plates and the vdd feed pads. TopMetal1 carries the vdd feed bar and the MIM top plate tabs. The script records every wire with its net, drops the cuts where two wires of one net overlap, and stops when two nets come closer than the layer's spacing, so a short is caught before DRC and LVS run.

The schematic's two estimated 10 fF loads on midp and midn are removed from `cells/ctle.spice`, because the extraction now supplies the interstage route.

### Outputs

Each output is taken at its own load. The lower terminal of each load is a pad on Metal1, Metal2 and Metal3 that covers the whole contact and takes two rows of Via1 and Via2 cuts along its width. A 2.5 µm Metal3 jumper carries the load current from the pad down to the output bus, where the drain jumpers of the pair join it. A 0.8 µm Metal3 riser stands on the inner end of the pad and climbs to a Metal4 tap line. The riser and the line carry no current, so the drop along the jumper and the bus stays out of the output. The p and n taps are mirror images about the stage axis.

The tap lines of stage 1 run to the gap between the stages and drop on Metal3 to the input buses of stage 2. Those of stage 2 run to the right edge, where the outp and outn labels are placed. The lines are 0.8 µm wide and 1.6 µm apart. The p line is the lower one in both stages, so the n line runs next to the vdd strap while the p bus runs next to the tie row over the pair, and the two extra loads roughly cancel. The output buses are 1.0 µm wide and end with the row at 17.7 µm either side of the axis.

### Supply feed

Each stage has its own vdd strap on Metal4, 6 µm wide, and the two straps are 0.6 µm apart in the gap between the stages. A TopMetal1 bar of the same width runs over both straps and reaches each of them only through a 4 µm Metal5 pad on the stage axis, with 24 TopVia1 and 96 Via4 cuts. The loads of a stage therefore draw their current from their own axis, symmetrically, and no current of the other stage flows between them. The upper terminal of each load takes a full-width pad with two rows of Via1 and Via2 cuts and an array of Via3 cuts to its strap.

The vss strap stays on Metal4 and Metal5 along the whole cell. The current of stage 2 does pass between the two vss trunks of stage 1 and raises the right trunk by about 1 mV, but every tail row ties to both trunks and each tail has four units on each side, so the gradient acts on both tails alike.

## Ports

Every port is a label on metal in the top cell, named as in `cells/ctle.spice`.

| Port | Metal | Place |
|---|---|---|
| inp, inn | Metal2 | left end of stage 1's input buses |
| outp, outn | Metal4 | right end of stage 2's tap lines |
| midp, midn | Metal3 | interstage drops between the stages |
| boost0, boost1, boost2 | Metal3 | jumpers above the inverter inputs |
| i_ctle1, i_ctle2 | Metal4 | left end of each stage's reference strap |
| tail1p, tail1n, tail2p, tail2n | Metal3 | each stage's outer source trunk |
| vdd | TopMetal1 | left end of the feed bar |
| vss | Metal4 | left end of the vss strap |

At the next level up, you must connect vdd to the TopMetal1 bar only. A connection to one of the Metal4 straps would bring current along that strap past a load and undo the symmetric feed.

## Running the checks

You draw the cell, match it against the schematic and merge the fingers in a few seconds with

    make layout

which writes `build/extracted/ctle.spice` and `build/extracted/ctle_merged.spice`. Note that `signoff run` extracts into its own folder and leaves those files as they were. For DRC, LVS, the extraction and the layout fault as the sign-off judges them, run

    signoff run -j 2 signoff/ctle.toml --only drc,lvs,pex,faults

On the current script that run shows zero DRC errors, an LVS match, a passing pex and the layout fault caught. DRC runs the kit's KLayout deck without density and antenna rules. The extraction is capacitance only and gives 1658 fF of wiring capacitance (ctle.wiring_fF) and an area of 18567 µm² (ctle.area_um2). `make layout-plot` renders the picture above with KLayout.

The layout fault `tests/faults/ctle_layout_open_segment.patch` leaves out the Metal2 strap of seg1 in both stages. Its build is `make gds`, which only draws the patched GDS, so the lvs check judges it and fails on the unmatched seg1 and seg2 nets of both stages.

You check the wiring balance of the extraction with

    python3 layout/symmetry.py build/extracted/ctle.spice

which fails when the wiring capacitance of any p/n pair differs by more than 10% of the pair's mean. `python3 -m pytest -q tests/test_ctle_layout.py tests/test_merge_fingers.py` runs the tests of that script and of the finger merge.

## Results

You run the CTLE testbench on the extracted netlist with `signoff sim signoff/ctle.toml ctle --corner ss` (or tt, ff), and on the schematic by adding `--schematic`. Two runs of one bench at once need their own folders, which you give with `--out`. The figures below come from `signoff run -j 2 signoff/ctle.toml` on the resized drawing, which simulated the per-finger extraction at ss and 105 °C and passed every check, the layout fault included.

| Figure | ss extracted |
|---|---|
| ctle.boost_db, top code (dB) | 14.24 |
| Boost at codes 0 to 7 (dB) | 6.80, 8.13, 9.35, 10.48, 11.52, 12.49, 13.39, 14.24 |
| Smallest boost step (dB) | 0.846 |
| DC gain at codes 0, 3 and 7 (dB) | 6.19, 2.80, −0.70 |
| 1 dB compression at code 3 (mVpp) | 824 |
| tail_margin_min_mv (mV) | 126.7 |
| tail_margin_input_min_mv (mV) | 25.6 |
| Input capacitance at code 3 (fF) | 380.8 |
| Gain peak at code 7 (GHz) | 0.76 |
| cm_gain_c3 at 1 MHz | 0.0223 |

The merged extraction of `signoff/rx.toml` gives the same figures to the printed digits. The same run judged the offset row at tt and 27 °C with 30 mismatch samples: `ctle_offset` read 5.337 mV (at most 10) at sample 28, with 30 values from 0.41 to 5.34 mV. On the first drawing it read 9.78 mV. The spread over 60 seeds is in `doc/notes/ctle.md` (Offset). The bench draws mismatch on a capacitance-only extraction, so it contains no offset from IR drop.

The tt and ff corners and both temperature ends were run on the merged extraction and are tabled in `doc/notes/ctle.md` (Resized drawing).

## Wiring capacitance

`layout/symmetry.py` counts each extracted capacitor on both of its nets. On the current extraction it prints these totals.

| Pair | p net (fF) | n net (fF) | Difference |
|---|---|---|---|
| inp, inn | 22.85 | 23.96 | 4.7% |
| midp, midn | 77.47 | 78.49 | 1.3% |
| outp, outn | 52.79 | 52.50 | 0.5% |
| tail1p, tail1n | 217.17 | 221.83 | 2.1% |
| tail2p, tail2n | 217.29 | 221.70 | 2.0% |

The largest single part of each output is 30.4 fF to the source of the device that drives it (midp to tail1n, midn to tail1p, outp to tail2n, outn to tail2p). It is the drain-to-source coupling of one device, between the drain strips and jumpers and the source strips and jumpers inside its six units, and it doubled with the 8 µm fingers. midp and midn are coupled to each other by 15.6 fF, outp and outn by 10.1 fF and inp and inn by 5.0 fF.

The extraction also holds 20 nets named after coordinates (such as net_40_9_108_3), each tied to ground through a 1e15 Ω resistor named Rfloat. They are the bodies of the 20 rppd resistors (the 4 loads and the 16 string units), named after each resistor's origin. Each load body carries about 17 fF of wiring capacitance and each string body 0.5 fF. No testbench measures the conversion from common mode to differential at high frequency.

## Wiring widths and IR drop

The extraction has no resistance, so the drop in the wiring is estimated by hand from the drawn widths and cut counts. The values are the typical ones of the kit's Magic extraction file: 0.088 Ω per square for Metal2 to Metal5, 0.110 Ω for Metal1 and 0.018 Ω for TopMetal1, with 9 Ω for a Via1 to Via4 cut and 2.2 Ω for a TopVia1 cut. The currents are those of ff, 1.08 mA a side and 2.2 mA a stage.

| Wiring | Metal | Width (µm) | Length (µm) |
|---|---|---|---|
| vdd feed bar | TopMetal1 | 6.0 | 125.35 |
| vdd straps, one a stage | Metal4 | 6.0 | 69.4 and 55.35 |
| vdd feed pads, one a stage | Metal5 | 4.0 | 6.0 |
| vss strap | Metal4 and Metal5 | 6.0 | 125.35 |
| vss trunks, two a stage | Metal3 | 2.4 | 92.2 |
| Tail source rails, one a row | Metal2 | 1.67 | 44 |
| Substrate tie rows | Metal1 | 0.94 | 44 |
| Tail drain rails, one a unit | Metal2 | 1.72 | 19.5 |
| Source trunks in the tail array, four a stage | Metal3 | 3.0 | 58.6 |
| Outer source trunks (tail pins) | Metal3 | 3.0 | 86.0 (srcp), 84.1 (srcn) |
| Trunk jogs to the source buses | Metal3 | 3.0 | 5.4 (srcp), 4.0 (srcn) |
| Source straps over the tail array | Metal4 | 2.0 | 44 |
| Source buses under the input pair | Metal2 | 1.0 | 37 |
| Output buses over the input pair | Metal2 | 1.0 | 35.4 |
| Load jumpers to the output buses | Metal3 | 2.5 | 2.6 (p), 4.8 (n) |
| Load terminal pads | Metal1 to Metal3 | 0.87 | 11.3 |
| Output tap risers | Metal3 | 0.8 | 2.0 (p), 4.4 (n) |
| Output tap lines | Metal4 | 0.8 | 38.85 (midp), 42.75 (midn), 37.3 (outp, outn) |

### Difference between p and n outputs

From the feed pad of a stage to each of its two taps, the current path of the p load is the mirror image of that of the n load, so the drawn wiring adds no systematic difference. What remains is the gradient along the TopMetal1 bar over the feed pad of stage 1, which carries the 2.2 mA of stage 2 past it. Across the 2.94 µm of the TopVia1 array the bar has 0.009 Ω, which with the stage's own current gives under 30 µV between the left and right ends of the pad. midp − midn is therefore under 0.03 mV, and outp − outn is under 0.01 mV because no current passes the pad of stage 2. Before the change these were about −0.9 mV and −1.4 mV (see the design failures below).

### Tail headroom

The IR drop takes headroom from a tail in three ways. The vss at its source rises, the pair's source node is higher than the tail drain by the drop of the source wiring, and for stage 2 the input common mode falls with the output common mode of stage 1. Stage 2 is the worse stage, and the table gives its losses at ff for the tail unit farthest from the source bus.

| Part | Loss at ff (mV) |
|---|---|
| vss strap from the port to stage 2's right trunk | 2.2 |
| vss trunk, its cuts and the row rail to the unit | 0.9 |
| Pair source jumpers and their cuts | 0.8 |
| Source bus, mean over the six units (1.6 to the far unit) | 1.05 |
| Bus to jog cuts and the jog | 1.1 |
| Trunk down to the Metal4 source strap | 1.4 |
| Metal4 source strap and its cuts | 0.9 |
| Far trunk and the drain cuts of the unit | 0.7 |
| TopMetal1 bar, feed pad and strap to stage 1's loads | 1.2 |
| Cuts of stage 1's load terminals, in series with the loads | 1.2 |
| Total | 11.5 |

The taller tail array of the resized drawing lengthened the trunks by about 20 µm, which added about 0.9 mV to the parts that run through it. At ss the currents are 0.91 mA a side and the total is about 9.7 mV, against the 126.7 mV of margin at ss and the 25.6 mV of margin with 0.35 V of input. Stage 1 loses about 7.6 mV at ff, because its input common mode comes from outside the cell. The estimate takes the source bus at the current-weighted mean of the pair's six source jumpers and splits each stage's vss current evenly between its two trunks.

## Design failures and fixes

### Tail rows into the source buses

The first resized script raised the input section by eight times the growth of a tail finger, for the eight row pitches of the array. The top row's own fingers grew as well, so its drain rails reached 0.25 µm into the srcn bus, and the script's spacing check stopped on tail1n against tail1p. The rise is now nine times the growth.

### Load pads against the tie row

The wider loads first kept their inner edges 10 µm from the axis and grew outwards over the vss trunks. The lower terminal pad of each load then came within 0.01 µm of the Metal2 stub of the tie row over the pair, and the script's spacing check stopped. The loads now stand 7 µm from the axis and end 1.3 µm inside the trunks.

### Cuts at the ends of the tail units

With 15 fingers at 0.9 µm, each tail unit runs 0.9 µm into the vss trunk column, so its narrow source rail and the row's 0.55 µm rail overlapped the trunk in an L shape. The cut arrays of that overlap broke the Metal2 end-cap enclosure of Via2 216 times (V2.c1), and the short vss stubs of the centre row's dummies left a 0.02 µm notch to the dummy rails (M2.b). The row's source rail now covers the whole source band of the fingers from trunk to trunk, and each stub starts at the dummy's own edge.


### pSD and EXTBlock gaps in the string

The string units first stood 2.0 µm apart. Each rppd PCell reaches 0.61 µm below and 1.21 µm above its origin with pSD and EXTBlock, so neighbouring units left a 0.18 µm gap and DRC flagged 12 pSD.b and 12 EXTB.b errors. At 1.8 µm the layers of neighbouring units overlap and merge, while the poly bodies stay 0.34 µm apart.

### Open boost code nets in LVS

The first LVS found the switch gates of both stages joined to each other but not to the inverters. The Metal1 pad on each inverter drain was 0.28 µm wide, and a 0.19 µm Via1 with 0.05 µm of enclosure on both sides needs 0.29 µm, so the script placed no cut there. The pad is now 0.30 µm wide.

### Ideal wire loads in the schematic

LVS refused `cells/ctle.spice` while it held Xwirep and Xwiren, because a cparasitic can't be drawn. Both are removed, and the extraction supplies that capacitance.

### Coupling between the interstage halves

With the differential buses 0.4 µm apart and every jumper running to the farthest bus, midp and midn were coupled by 15.5 fF and inp and inn by 6.5 fF. The buses are now 1.2 µm apart and each jumper stops at its own bus, which brought the coupling to 8.0 fF and 3.3 fF at that time.

### Layout fault stopped in the build

The fault `ctle_layout_open_segment` was first built with `make layout`, which runs `signoff extract` after drawing. That step refused the mismatched layout, so the build failed and the faults check counted no catch, although the lvs check failed on the patched GDS. The fault is now built with `make gds`, which only draws, so the lvs check judges the patched GDS and the fault is caught.

### Output taps beyond the last drain

The output buses (Metal2, 0.8 µm) carry the load current from each load's jumper to the drains spread along the row. midp and outp were taken at the far right end of their buses, beyond the last inn drain, while midn and outn were taken next to their own loads. At 1 mA the bus dropped about 1.6 mV on the p side and 0.01 mV on the n side. The vdd strap was fed at its left end, so stage 2's current and stage 1's n load current passed between the loads of stage 1 and took back part of that drop. The estimate was midp − midn of about −0.9 mV and outp − outn of about −1.4 mV, or about 2.6 mV referred to the input at code 7. A capacitance-only extraction can't show it. Each output is now taken by a current-free riser on its own load's terminal pad, mirrored for p and n, and each stage's vdd strap is fed at its axis from the TopMetal1 bar. The buses now end with the row and are 1.0 µm wide.

### Single cuts at the bypass switches

The switch jumpers were 0.4 µm wide and the string taps at the ends of the string 0.3 µm tall. Each switch reached the string through 1 or 2 Via2 cuts, and the sw1 source and both sw2 terminals through a single cut. With about 9 Ω a cut this added 13 to 25 Ω in series with on-resistances of 28, 56 and 112 Ω. The jumpers are now 0.8 µm wide and the end taps 0.8 µm tall, so each switch terminal has at least 4 cuts at the string and 10 at the switch, and sw2 adds about 9 Ω in all. The gate jumpers keep their single cuts, because they carry no current.

### Input pair without end dummies

The row A B B A A B B A A B B A ended on an inp unit at each end with nothing beside it. The outer units then saw other neighbours than the inner ones, which gives the two halves a systematic difference that the mismatch model does not hold. A dummy unit with every terminal on vss now stands at each end of the row in both stages, inside the stage's width.

### Inputs loaded unequally

The inn bus first lay 0.4 µm from the srcp bus, and the gate jumpers of inn started at the lower bus and ran 1.9 µm further beside the source jumpers than those of inp. The extraction gave inn 28% more wiring capacitance than inp, mostly to the source nets. The source buses now stand 1.2 µm below the input buses, and the gate jumpers of both inputs start at the lower input bus, which brought the difference to 5.5%. `tests/test_ctle_layout.py` holds every p/n pair within 10%.

### Fingers merged into one device

Magic extracts one device a finger, 862 in all, and a 40 ns transient of the CTLE alone took 168 s against 9 s on the schematic. The first merge summed each group's fingers into one device with `ng` fingers, which took a third of the input pair's gate capacitance away (51.2 fF against 75.1 fF for 16 fingers at tt), because the kit's model divides the gate fringe capacitance by `ng` when `pre_layout=0`. The ctle bench then read 99 fF of input capacitance at ss in place of 143 fF and 0.3 dB more boost. `layout/merge_fingers.py` now keeps each finger's width and fingers and sets the multiplicity `m`, and the ctle bench reads the same figures on the merged and the per-finger netlist to six digits. A test in `tests/test_merge_fingers.py` compares the gate capacitance of both.

### Extraction waiting for its own output

With the merged netlist set as the CTLE's `extracted` netlist in `signoff/ctle.toml`, `signoff extract` refused to run until that file existed, and that file is made from the extraction. Only `signoff/rx.toml` names the merged netlist, and `signoff/ctle.toml` simulates Magic's extraction, which also keeps the mismatch of each finger for the offset row.

## Not done

The layout has no density fill and no antenna check, and it was extracted for capacitance only. The IR drop is estimated by hand and was not simulated. The schematic of the resized CTLE was simulated only through `tests/test_ctle_bench.py` at tt.

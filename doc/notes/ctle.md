# Front end and CTLE

## Design

Each pin enters through `rx_pad`, which holds the kit's 2 kV ESD pair, a MIM capacitor that brings the pin to 200 fF at tt, and a 2.5 Ω strap to the core. `rx_term` terminates each line in a 50 Ω rppd arm to `vcm`. A twelve-unit rppd divider holds `vcm` at 0.75·vdd (0.90 V at tt, 0.855 V at ss) with about 25 µA, and 2 pF of MIM decouples it. The pins are AC coupled on the board, so `vcm` also sets the input common mode of the CTLE.

The termination arm is a 1.27 µm long, 8 µm wide rppd. The kit's rppd model adds a contact head of rzspec/w at each end (35 Ω·µm over 8 µm, 4.4 Ω each), so the body carries 41 Ω of the 50 Ω. The model's lhead enters only the parasitic area and perimeter, not the resistance. The head resistance has its own temperature coefficient, so the two heads give 8.75 Ω at 27 °C, 8.1 Ω at 105 °C and 9.3 Ω at −40 °C.

`bias` takes the 50 µA reference into an NMOS diode. Two NMOS copies sink 50 µA each from the PMOS diodes of the ring and the phase detector. A third copy feeds a PMOS diode, whose two copies source 50 µA each into the tail diodes of the CTLE stages. Every mirror device is long (4 µm NMOS, 2 µm PMOS) and runs at low overdrive, so no cascode is needed within the output compliance of the loads. The CTLE tail diodes sit at 0.37 to 0.40 V over the three corners.

`ctle` is two equal NMOS stages. Each stage has a 192 µm input pair in 8 µm fingers, a 297 Ω rppd load per side (11.3 µm by 12.62 µm), split tails of about 1 mA per side (460.8 µm by 0.9 µm) mirrored 20:1 from its own 50 µA reference, and a degeneration network between the two sources. The network is 1.8 pF of MIM capacitance in parallel with a string of 56 Ω rppd units (one fixed unit and binary segments of one, two and four units). The capacitance is split into two 0.9 pF halves connected in opposite directions, so each source carries one bottom plate and the two sources will see the same plate capacitance to the substrate once the cell is drawn. Each segment is bypassed by an NMOS switch, and a set boost bit opens its switch through an inverter inside the cell. The boost code drives both stages. Each switch is sized at about half the resistance of its own segment, so the bypassed segments leave the same fraction of their resistance in the string and the codes stay evenly spaced in resistance. A higher code raises the degeneration, which lowers the DC gain and leaves the gain near 1 GHz almost unchanged.

### Tail headroom

Every tail must keep its drain-source voltage at least 50 mV above its saturation voltage (PSP `vdss`) at the operating point of every corner and code, at −40 °C and 105 °C as well as at the corner's own temperature. The first stage's sources sit one input-pair vgs below `vcm`, and the second stage's sources one vgs below the first stage's output common mode. Three choices hold the headroom:

- The tails have the W/L of a 256 µm by 0.5 µm device, four times the first width, with the diode scaled with them, so the mirror ratio stays 20:1. They are now drawn 0.9 µm long in 120 fingers of 3.84 µm for the offset (see Offset below), which raises their saturation voltage by about 10 mV at tt. At 0.5 µm length their saturation voltage was 0.18 V at ss, 0.15 V at tt and 0.12 V at ff.
- `vcm` is 0.75·vdd in place of 0.7·vdd, which lifts the first stage's sources by about 57 mV at ss.
- The loads are 297 Ω in place of 335 Ω, which lifts the first stage's output common mode, and so the second stage's sources, by about 35 mV at ss.

Widening the tails alone is not enough, because at 105 °C the tails are near moderate inversion and `vdss` stops falling with width (0.26, 0.21 and 0.19 V for one, two and three times the earlier width). The change cost 1.5 to 2.3 dB of DC gain, mostly through the loads. The boost of every code rose by 1.1 to 1.4 dB at ss, because the tails now carry nearly their full current.

The 192 µm pairs run at a lower vgs than the 96 µm pairs, which raises the sources by 38 mV (second stage) to 53 mV (first stage) at tt. On the extraction the least margin at ss is now 127 mV, against 91 mV before the resize.

### Tail margin under input

The margin above is taken at zero input. A differential input moves the sources apart, because the degeneration carries the difference of the pair currents, and the source on the low side falls. The second stage's tails are the first to lose headroom, because the first stage passes them its own output swing. The testbench therefore also judges each tail with the pins held at 0.35 V of DC differential input, of either sign, which is the settled level of a long run of equal bits behind the 14 dB channel (the 700 mVppd low-frequency level of the pins). `tail_margin_input_mv_cN` is the lesser margin of the two signs at code N, and `tail_margin_input_min_mv` the least over the codes.

On the resized extraction the least margin under input is 25.6 mV at ss and 105 °C (code 4), and it stays at or above zero at every corner and temperature end, so the project rows `ctle_tail_margin_input` and `ctle_tail_margin_input_ends` (min 0 mV) hold it at tt, ss and ff and at −40 °C and 105 °C. The figures are in the results of the resized drawing below. Before the resize the second stage's margin fell to +1 mV at code 7 at ss with 0.35 V of input. At 0.6 V it fell to −38 mV, and a level that large is beyond what the 14 dB channel delivers to the pins.

### Offset

The offset row `ctle_offset` (at most 10 mV, 30 mismatch samples at tt) is judged on the per-finger extraction. Its sigma at code 7 must stay at or below 2.5 mV, pooled over the row's seeds 1 to 30 and seeds 101 to 130, so that a redraw, which draws the samples anew, can't fail it.

The top codes have a DC gain below one in each stage, so the second stage's offset reaches the input enlarged. The tails add a part that the degeneration sets. A difference δ between the two tail currents of a stage leaves the stage's outputs apart by exactly what an input of δ·R/2 would give, where R is the string between the sources, so at code 7 (about 450 Ω) each µA of tail difference is 0.22 mV at the stage's input. One group of devices at a time was given its mismatch (the kit's `mm_ok` turned off on every other device, seeds 1 to 30 at code 7). On the drawing before the resize the tails gave a sigma of 2.22 mV, against 3.42 mV for every device together.

| Change | Reason |
|---|---|
| Tails 460.8 µm by 0.9 µm in 120 fingers, diode 23.04 µm by 0.9 µm in 6 | 3.2 times the area at the same W/L, so the same gm/I and saturation voltage with 1.8 times less current mismatch. The tails' own sigma at code 7 fell from 2.22 to 1.35 mV, read on a trial drawing whose first pair was still 96 µm |
| Input pairs 192 µm in 24 fingers of 8 µm, both stages | Twice the area of the 96 µm pairs. The first pair's offset reaches the input directly and the second's enlarged at the top codes |
| Loads 11.3 µm by 12.62 µm | Twice the area of 8 µm by 8.86 µm at the same 297 Ω |

Doubling the tails' width at 0.5 µm left their sigma at 2.26 mV, because the wider tail runs at a larger gm/I, which takes back what the area gives. The longer tails keep the W/L, and so the gm/I, of the earlier ones.

You run the offset over the 60 seeds with

    make ctle-offset

which runs `benches/ctle_offset.sp` on `build/extracted/ctle.spice` (the per-finger extraction that `make layout` writes) at tt and 27 °C, one folder and one ngspice thread a seed under `build/ctle_offset`, three at a time, with `.option seed=N` as signoff writes it for sample N. `benches/ctle_offset_spread.py` then prints the mean, the sigma about the mean and the worst magnitude at codes 0, 3 and 7 over the 60 seeds, and stops with an error when a run fails or prints no offset for a code. `--group` keeps the mismatch on one group of devices (pairs, tails, loads, or those of one stage). `tests/test_ctle_offset_spread.py` checks the statistics on a hand-worked set, shows that a planted factor-of-2 slip in the sigma is caught (`tests/faults/ctle_offset_spread_sigma.patch`), and makes missing or garbled output fail.

On the resized extraction, `make ctle-offset` printed:

| Code | Sigma, 60 seeds (mV) | Worst, 60 seeds (mV) | Sigma, seeds 1 to 30 (mV) | Sigma, seeds 101 to 130 (mV) |
|---|---|---|---|---|
| 0 | 1.66 | 4.36 | 1.80 | 1.48 |
| 3 | 1.88 | 4.85 | 1.94 | 1.78 |
| 7 | 2.22 | 5.34 | 2.19 | 2.22 |

The sigma at code 7 fell from 3.25 to 2.22 mV, 0.28 mV under the 2.5 mV margin, and the worst of the row's seeds fell from 9.78 to 5.34 mV. Each run took about 24 CPU seconds.

### Compression and limiting

The CTLE is kept as a limiter at the low codes. The output of each stage is limited to the tail current times the load, about ±0.6 V differential at the second stage. With 4 to 6 dB of DC gain at codes 0 and 1, a linear response at the 700 mVppd low-frequency level of the pins would need about 1.2 Vppd at the output, the whole range of the second stage. Widening the range needs either more than 2 mA a stage, or larger loads, which would take back the second stage's tail headroom. The limiting acts mostly on the settled level of long runs, while the samplers decide on the sign, so it costs little eye width. The real-number model carries the measured DC transfer after the linear response of each code, so the limiting is part of the model's eye.

At the lane's code 3 the 1 dB compression point is now above the pins' level at tt, ss and ff (765 to 826 mVppd), because the DC gain fell with the loads. It is 660 mVppd at ss and −40 °C. Codes 0 and 1 compress at the pins' level at every corner, and code 2 does so at tt and ff.

#### Linear input range

The linear input range is the differential pin level, peak to peak, at which the DC transfer falls 1 dB short of its small-signal slope. These are the figures that the datasheet quotes, from the resized extraction (`signoff sim signoff/rx.toml ctle --corner C`, each corner at its own temperature and at its other end):

| Code | tt 27 °C | tt −40 °C | tt 105 °C | ss 105 °C | ss −40 °C | ff −40 °C | ff 105 °C |
|---|---|---|---|---|---|---|---|
| 0 | 555 | 491 | 631 | 577 | 421 | 528 | 644 |
| 1 | 648 | 587 | 711 | 662 | 509 | 626 | 718 |
| 2 | 739 | 683 | 784 | 743 | 598 | 722 | 786 |
| 3 | 831 | 783 | 856 | 824 | 692 | 821 | 852 |
| 4 | 939 | 904 | 936 | 917 | 809 | 938 | 924 |
| 5 | 1028 | 1010 | 1002 | 993 | 918 | 1036 | 984 |
| 6 | 1100 | 1098 | 1055 | 1057 | 1013 | 1116 | 1034 |
| 7 | 1175 | 1189 | 1111 | 1123 | 1116 | 1199 | 1085 |

The figures are in mVppd. The range is narrowest at low codes and at −40 °C, where the DC gain is highest. The lowest at code 3 is 692 mVppd at ss and −40 °C, just under the pins' 700 mVppd.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| rx_pad | pad | inout | Package pin |
| rx_pad | core | inout | Pin after the 2.5 Ω strap |
| rx_term | inp, inn | inout | Termination arms, on the core side of the pads |
| rx_term | vcm | output | Termination midpoint, 0.75·vdd |
| bias | ibias | input | 50 µA reference current into an NMOS diode |
| bias | i_ctle1, i_ctle2 | output | 50 µA sourced into the CTLE tail diodes |
| bias | i_ring, i_prop | output | 50 µA sunk from the PMOS diodes of the ring and the phase detector |
| ctle | inp, inn | input | Line inputs at the termination |
| ctle | outp, outn | output | Equalized outputs to the eight sampler inputs |
| ctle | boost0, boost1, boost2 | input | Boost code, CMOS levels, boost0 is the LSB |
| ctle | i_ctle1, i_ctle2 | input | Tail references of the first and second stage |
| ctle | midp, midn | output | Interstage nets, for the testbench's probes only |
| ctle | tail1p, tail1n, tail2p, tail2n | output | Tail drains (sources of the input pairs) of the first and second stage, for the testbench's probes only |

Every cell also has `vdd` and `vss`. The probe pins carry no load in the lane, where each is left on a net of its own. They must be drawn as labelled pins of the top cell, because the extraction renames every inner instance and net, and the testbench reaches only pins.

## Running the testbench

You run the CTLE testbench from the project root, in the slice configuration or in the CTLE's own:

    signoff sim signoff/rx.toml ctle --corner ss
    signoff run signoff/ctle.toml

`benches/ctle.sp` drives the pads from 50 Ω sources through the 100 nF board couplings, with `rx_term`, `bias` and the CTLE as in the lane. The outputs carry eight `sampler` instances (four with the clock high and four with it low, as at any instant in the lane), 8 fF on each sampler output and 30 fF of route per output. The deck includes the files of its context blocks (bias, rx_pad, rx_term, sampler) itself. In `signoff/rx.toml` these are listed cells, and signoff replaces the deck's copies with its own. In `signoff/ctle.toml` only the CTLE is listed, so the copies are simulated.

For each code the testbench runs three analyses:

1. An operating point, then a second one with four replica transistors biased at the tail references and at the tail-drain pins. Each replica is one finger of a tail (3.84 µm by 0.9 µm), and its `vdss` is the tail's saturation voltage. The replicas stand in for the tails because the extraction renames the devices inside the CTLE. Four replicas times 120 fingers must carry the CTLE supply current within 0.1% (they agree within 1e-5 at every corner), which shows that each pin reaches its tail's drain. A replica that misses its bias or the supply current stops the sweep, and the testbench then prints no boost, step, margin or compression figure. If you change the tails' finger width or length, change the replicas with them. Tails 0.1 µm longer than the replicas already miss the current by 5%. The same two operating points are then taken with 0.35 V of DC differential input of each sign, set on the zero-volt sources that sense the CTLE input current, and the replicas must again carry the supply current and the pins must read the set input within 1 mV.
2. An .ac sweep. Gain is taken from the CTLE pins to its outputs, and boost is the gain at 800 MHz minus the gain at 1 MHz. At code 3 a second sweep drives the pins in common mode.
3. A transient that ramps the pins from −0.8 V to +0.8 V differential over 400 ns. The small-signal slope is taken across zero, and the input level is stepped by 10 mV until the output difference between opposite levels falls 1 dB short of the slope times the level. Differencing opposite levels removes both the offset and the small output step that the ramp's slew puts through the zero capacitor.

A measure that fails leaves a sentinel value, and the testbench then withholds the figures that rest on it. Each worst case starts from a failing value and is printed only when all eight codes were judged.

`tests/test_ctle_bench.py` runs the testbench with plain ngspice at tt on copies of `cells/ctle.spice`. A copy with renamed stage instances must print the same tail margin and boost as the cell itself, and copies whose tail pins are left open, or whose tails are longer than the replicas, must print no tail margin, with or without input. The test takes about 60 s with two ngspice runs at a time.

| Figure | Meaning |
|---|---|
| boost_db | Boost of the top code (code 7), dB |
| boost_step_min_db | Smallest rise of boost from one code to the next, dB |
| tail_margin_min_mv | Least drain-source voltage above `vdss` of the four tails, over every code, mV |
| compression_1db_mvpp | Differential pin level (peak to peak) for 1 dB compression at code 3, mV |
| boost_db_cN, dc_gain_db_cN | Boost and DC gain of code N, dB |
| tail_margin_mv_cN | Least tail margin at code N, mV |
| tail_margin_input_min_mv | Least tail margin with 0.35 V of DC differential input of either sign, over every code, mV |
| tail_margin_input_mv_cN | Least tail margin at code N with 0.35 V of DC differential input of either sign, mV |
| compression_1db_mvpp_cN | 1 dB compression level of code N, mVpp |
| replica_current_error_cN | Relative difference between 120 times the replicas' current and the CTLE supply current at code N |
| peak_ghz_cN | Frequency of the gain peak of code N |
| input_cap_ff_cN | Capacitance into one CTLE input at 800 MHz, differential drive |
| cm_gain_c3 | Output common mode over pin common mode at 1 MHz, code 3 |
| supply_ma | CTLE supply current at the top code |
| in_cm_v, mid_cm_v, out_cm_v | Common mode at the input, between the stages and at the output |

## Results

The tables of this section and of Temperature ends and Crossed corners were taken on the schematic before the CTLE was drawn, with 64 µm input pairs and 4 µm loads. The first drawing is described under Drawn CTLE below, the present one under Resized drawing, and `doc/notes/ctle_layout.md` describes its layout.

Schematic with estimated wire loads, from `signoff sim signoff/rx.toml ctle --corner C` at each corner, with the split zero capacitor. Compression is the 1 dB input level in mVpp. Against the single 34.6 µm capacitor, the split moved the boost of every code by at most 0.002 dB and the smallest step by at most 0.001 dB, and it moved the DC gain, the tail margin and the compression by less than the last digit of the table. The halves are 24.45 µm squares, a little under half the area each, because their extra perimeter adds fringe capacitance.

The solver options of `benches/solver.toml` do not move these figures. The earlier sizing read 13.10 dB of top-code boost and a 0.80 dB smallest step at ss with them, as it did with the simulator's defaults.

| Code | DC gain tt (dB) | Boost tt (dB) | Compression tt | DC gain ss (dB) | Boost ss (dB) | Compression ss | DC gain ff (dB) | Boost ff (dB) | Compression ff |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 5.46 | 6.12 | 507 | 4.96 | 6.89 | 554 | 5.78 | 5.38 | 474 |
| 1 | 4.05 | 7.65 | 601 | 3.71 | 8.28 | 643 | 4.25 | 6.96 | 570 |
| 2 | 2.77 | 9.06 | 695 | 2.57 | 9.54 | 732 | 2.87 | 8.42 | 665 |
| 3 | 1.60 | 10.34 | 793 | 1.52 | 10.70 | 826 | 1.63 | 9.77 | 765 |
| 4 | 0.54 | 11.51 | 906 | 0.55 | 11.76 | 933 | 0.49 | 11.00 | 880 |
| 5 | −0.45 | 12.59 | 1008 | −0.34 | 12.74 | 1032 | −0.55 | 12.14 | 986 |
| 6 | −1.36 | 13.59 | 1099 | −1.18 | 13.65 | 1122 | −1.51 | 13.20 | 1081 |
| 7 | −2.20 | 14.52 | 1194 | −1.95 | 14.50 | 1217 | −2.40 | 14.17 | 1181 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Smallest code step (dB) | 0.93 | 0.85 | 0.97 |
| Least tail margin over the codes (mV) | 162 | 69 | 240 |
| Tail current per side, first and second stage (mA) | 0.98, 0.99 | 0.92, 0.91 | 1.07, 1.08 |
| Common-mode gain at 1 MHz, code 3 | 0.029 | 0.033 | 0.026 |
| Gain peak, top code (GHz) | 1.26 | 1.10 | 1.45 |
| CTLE supply current (mA) | 3.93 | 3.65 | 4.30 |
| Input common mode (V) | 0.90 | 0.855 | 0.945 |
| Interstage common mode (V) | 0.91 | 0.84 | 0.98 |
| Output common mode (V) | 0.91 | 0.84 | 0.97 |
| CTLE input capacitance per pin at 800 MHz, code 3 (fF) | 119 | 117 | 121 |
| Pin capacitance of rx_pad at 0.75·vdd, 800 MHz (fF) | 200 | 217 | 183 |
| Termination arm (Ω) | 50.0 | 54.2 | 46.1 |
| `vcm` divider current (µA) | 25 | 22 | 30 |

At ss the least margin belongs to the second stage (69 mV) and the first stage has 81 mV. The margin does not change with the code, because the degeneration carries no current at the balanced operating point. The tail currents, the pin capacitance, the arm resistance and the divider current were read by hand from the instance parameters and an .ac run of the schematic, with the corner header of the testbench.

Bias output currents with the bench's 50 µA reference. The CTLE rows were read in the testbench's operating point, and the other two into fixed voltages:

| Output | Load | tt (µA) | ss (µA) | ff (µA) |
|---|---|---|---|---|
| i_ctle1, i_ctle2 | CTLE tail diode, 0.37 to 0.40 V | 51.5 | 50.2 | 53.4 |
| i_ring | vdd − 0.7 V | 50.2 | 49.3 | 51.3 |
| i_prop | vdd − 0.5 V | 51.8 | 50.8 | 53.0 |

### Temperature ends

The rows `ctle_boost_cold` and `ctle_monotonic_cold` hold the boost and the smallest step at ss at −40 °C, the other end of its 105 °C, and the tail margin is held at tt at −40 °C and 105 °C (`ctle_tail_margin_ends`), at ss at −40 °C (`ctle_tail_margin_cold`) and at ff at 105 °C (`ctle_tail_margin_hot`). `signoff sim signoff/rx.toml ctle --corner C` runs the rows' temperatures by itself, and at tt and ff it also prints the boost and step, which no row judges there. Schematic figures with the split zero capacitor:

| Corner | Temperature (°C) | Boost, top code (dB) | Smallest step (dB) | Least tail margin (mV) | Compression, code 3 (mVpp) | DC gain, code 3 (dB) |
|---|---|---|---|---|---|---|
| tt | −40 | 14.94 | 0.97 | 160 | 722 | 2.16 |
| tt | 105 | 13.91 | 0.86 | 155 | 875 | 0.70 |
| ss | −40 | 15.67 | 0.96 | 87 | 660 | 2.91 |
| ss | 105 | 14.50 | 0.85 | 69 | 826 | 1.52 |
| ff | −40 | 14.17 | 0.97 | 240 | 765 | 1.63 |
| ff | 105 | 13.17 | 0.86 | 241 | 879 | 0.06 |

At every corner the boost and the smallest step are lowest at 105 °C. At ss the lowest boost is 14.50 dB at 105 °C, which leaves 3.50 dB above the 11 dB row. The lowest over every corner and both temperatures is 13.17 dB at ff and 105 °C, 2.17 dB above it. The crossed corner ss_fast_passives below stays the lowest boost that the testbench has read, 12.62 dB, 1.62 dB above the row.

### Drawn CTLE

The figures of this section come from the first drawing, with 96 µm pairs, 256 µm by 0.5 µm tails and 8 µm by 8.86 µm loads.

The CTLE is drawn (`layout/ctle.py`), and every row of the ctle bench is now judged on its extraction. `signoff/ctle.toml` simulates Magic's extraction with one device a finger, and `signoff/rx.toml` simulates the same extraction with its parallel transistors merged (`layout/merge_fingers.py`), which gives the same figures to six digits and runs three times faster. The ctle bench, the model bench and the lane bench each check that the CTLE they were handed is the extraction and print the netlist they simulated, so a run on the schematic CTLE fails.

Drawing the CTLE first raised its input-referred offset beyond the 10 mV of the `ctle_offset` row (21.5 mV at code 7 over 30 mismatch samples at tt, against 9.2 mV on the schematic). With one group of devices mismatched at a time, the pairs gave a sigma of 2.9 mV at code 7, the tails 1.9 mV and the loads 2.0 mV. At the top codes both stages have a gain below one, so the second stage's offset reaches the input enlarged. The input pairs are now 96 µm wide and the loads 8 µm by 8.86 µm, which quarters the loads' mismatch and adds 0.56 dB of DC gain. `signoff sim signoff/ctle.toml ctle_offset --corner tt` gives 9.78 mV, with sigmas of 2.01, 2.55 and 3.42 mV at codes 0, 3 and 7. The bench refers the output at the operating point to the pins through the gain at 1 MHz, because the pins are AC-coupled. The row is judged on the extraction's own fingers, because the kit draws each instance's width and length mismatch once, so a merged device would carry one length error for all its fingers.

The extraction against the schematic of the same sizes, at ss and both of its temperature ends, from `signoff sim signoff/rx.toml ctle --corner ss --at temp=T`, with `--schematic` for the schematic:

| Figure | Extracted, 105 °C | Schematic, 105 °C | Extracted, −40 °C | Schematic, −40 °C |
|---|---|---|---|---|
| Boost at codes 0 to 7 (dB) | 6.89, 8.26, 9.52, 10.67, 11.72, 12.70, 13.61, 14.45 | 7.31, 8.69, 9.94, 11.10, 12.15, 13.13, 14.04, 14.89 | 6.64, 8.35, 9.89, 11.27, 12.52, 13.66, 14.71, 15.67 | 7.07, 8.78, 10.31, 11.70, 12.95, 14.09, 15.14, 16.11 |
| Smallest step (dB) | 0.844 | 0.851 | 0.962 | 0.970 |
| DC gain at codes 0, 3 and 7 (dB) | 5.52, 2.09, −1.39 | 5.52, 2.09, −1.39 | 7.70, 3.50, −0.52 | 7.70, 3.50, −0.52 |
| 1 dB compression, code 3 (mVpp) | 839 | 839 | 666 | 666 |
| Least tail margin (mV) | 91.3 | 91.3 | 110.8 | 110.8 |
| Gain peak, top code (GHz) | 0.91 | 1.05 | 0.91 | 1.05 |
| Input capacitance at 800 MHz, code 3 (fF) | 216 | 173 | 230 | 188 |

The extraction adds capacitance and no resistance. Its 1219 fF of wiring loads the sources, the interstage nets and the outputs (160 to 165 fF on each source, 57 to 58 fF on each interstage net against the 10 fF estimate of the schematic, and 35 fF on each output), so the peak moves from 1.05 to 0.91 GHz and the boost at 800 MHz falls by 0.42 to 0.44 dB at every code. The DC gain, the compression and the tail margin do not move, because the operating point does not depend on capacitance. The lowest boost at ss is 14.45 dB at 105 °C, 3.45 dB above the 11 dB row, and the smallest step is 0.84 dB against 0.1 dB. The extraction adds 43 fF of input capacitance at code 3, and the wider pair had already raised the schematic's from 117 to 173 fF.

A capacitance-only extraction shows no IR drop. By hand from the drawn widths and the kit's sheet and cut resistances (`doc/notes/ctle_layout.md`), the worst tail loses 9.0 mV of headroom at ss and 10.6 mV at ff, which leaves about 82 mV of the 91.3 mV margin at ss against the 50 mV row. The outputs are taken where no current flows and each stage's supply is fed at its axis, so the drawn wiring adds under 0.03 mV of systematic offset.

The lane and the benches keep the estimated 9 fF route from the termination to each CTLE pin, because the termination is not drawn and that route lies outside the cell. The crossed corners below were taken on the schematic, and `doc/notes/corners.md` gives them on the resized extraction.

### Resized drawing

The tails, the pairs and the loads were resized for the offset (see Offset). Every figure below comes from the merged extraction of the resized drawing, from `signoff sim signoff/rx.toml ctle --corner C` at tt, ss and ff, each of which also runs the temperature ends that the rows ask for.

| Figure | tt 27 °C | tt −40 °C | tt 105 °C | ss 105 °C | ss −40 °C | ff −40 °C | ff 105 °C |
|---|---|---|---|---|---|---|---|
| Boost, top code (dB) | 14.37 | 14.80 | 13.75 | 14.24 | 15.33 | 14.31 | 13.21 |
| Smallest step (dB) | 0.916 | 0.960 | 0.836 | 0.846 | 0.968 | 0.962 | 0.828 |
| DC gain at codes 0, 3 and 7 (dB) | 6.47, 2.71, −1.08 | 7.44, 3.37, −0.64 | 5.03, 1.75, −1.68 | 6.19, 2.80, −0.70 | 8.61, 4.41, 0.34 | 6.68, 2.62, −1.39 | 4.13, 0.93, −2.46 |
| Least tail margin (mV) | 232.8 | 237.7 | 224.7 | 126.7 | 151.4 | 322.8 | 326.9 |
| Least tail margin under input (mV) | 128.9 | 128.9 | 128.2 | 25.6 | 38.7 | 213.8 | 230.2 |
| 1 dB compression, code 3 (mVpp) | 831 | 783 | 856 | 824 | 692 | 821 | 852 |
| Input capacitance, code 3 (fF) | 389 | 400 | 376 | 381 | 405 | 396 | 371 |
| Gain peak, top code (GHz) | 0.87 | 0.83 | 0.83 | 0.76 | 0.76 | 0.96 | 0.96 |
| Supply current (mA) | 4.23 | 4.11 | 4.37 | 3.97 | 3.65 | 4.60 | 4.76 |
| Common-mode gain at 1 MHz, code 3 | 0.021 | 0.027 | 0.016 | 0.022 | 0.034 | 0.021 | 0.012 |

Boost at codes 0 to 7 at ss and 105 °C is 6.80, 8.13, 9.35, 10.48, 11.52, 12.49, 13.39 and 14.24 dB. The least tail margin under input, per code, is 37.2, 29.9, 27.1, 26.0, 25.6, 26.0, 26.9 and 28.6 mV at ss and 105 °C, and 83.1, 56.5, 45.0, 39.2, 38.7, 38.8, 39.6 and 41.5 mV at ss and −40 °C.

Against the first drawing, the top-code boost at ss fell from 14.45 to 14.24 dB and the smallest step stayed at 0.85 dB. The wider second pair loads the interstage nets, so the gain peak at ss moved from 0.91 to 0.76 GHz. The input capacitance at code 3 rose from 216 to 381 fF at ss, with the first pair's gate area. In parallel with the pad's 200 fF and the 25 Ω of the terminated line, the pin then has a pole near 11 GHz and loses about 0.02 dB at 800 MHz (estimated by hand). The least tail margin at ss rose from 91 to 127 mV.

The supply current at tt is 4.23 mA against 4.01 mA on the first drawing (an operating point of each merged extraction with plain ngspice at tt), 5.5% more. The longer tails depend less on their drain voltage, and their drains sit about 50 mV higher, so each tail now carries 1.03 times 20 times its reference, against 0.97 before. At 1.6 Gb/s the difference is about 0.17 pJ a bit.

#### Zero and peak of the top code

The zero of the top code belongs to the degeneration network alone, the string of code 7 in parallel with the 1.8 pF across the sources, and it sits where the network's impedance has turned by 45°. It was read from a scratch AC deck that drives a differential current into that network, copied from `cells/ctle.spice` with every bypass switch off, on the corner header that `signoff sim signoff/rx.toml ctle --corner C` leaves in its run folder (schematic network, so the 160 fF of drawn wiring on each source is not in it). The peak was read from the code 7 gain file that the same ctle bench writes on the merged extraction, with a parabola in log frequency through the three highest points of its grid of 50 points a decade.

| Corner | String at code 7 (Ω) | Zero (MHz) | Whole CTLE 3 dB above its DC gain (MHz) | Peak, top code (GHz) |
|---|---|---|---|---|
| tt, 27 °C | 451 | 195 | 135 | 0.854 |
| ss, 105 °C | 477 | 168 | 117 | 0.749 |
| ff, −40 °C | 426 | 229 | 156 | 0.974 |

At the other temperature ends the peak is 0.852 and 0.846 GHz at tt and −40 and 105 °C, 0.755 GHz at ss and −40 °C and 0.964 GHz at ff and 105 °C. Both stages carry the same zero, so the whole CTLE is 3 dB above its DC gain at about 0.7 times the zero. The three ctle benches took 88, 90 and 98 CPU s at tt, ss and ff, and the network decks under a second each.

### Crossed corners

The crossed corners of `benches/crossings.toml` run outside CI with `signoff sim benches/crossings.toml ctle --corner C`.

| Corner | Boost, top code (dB) | Smallest step (dB) | Least tail margin (mV) | Compression, code 3 (mVpp) | DC gain, code 3 (dB) |
|---|---|---|---|---|---|
| ss_cold (ss, 1.14 V, −40 °C, slow passives) | 15.67 | 0.96 | 87 | 660 | 2.91 |
| ff_hot_low (ff, 1.14 V, 105 °C, fast passives) | 12.93 | 0.82 | 160 | 848 | −0.25 |
| ss_fast_passives (ss, 1.14 V, 105 °C, fast passives) | 12.62 | 0.77 | 84 | 834 | −0.56 |
| ff_slow_passives (ff, 1.26 V, −40 °C, slow passives) | 16.27 | 1.04 | 214 | 737 | 3.66 |

The ss_fast_passives row was run again with the split zero capacitor (`make crossing BENCH=ctle CORNER=ss_fast_passives`) and read the same figures. The other three rows come from the single capacitor.

With the earlier sizing the same testbench read −22 mV of tail margin at ss_cold, −39 mV at ss_fast_passives and 43 mV at ff_hot_low, and 11.69 dB of boost at ss_fast_passives. At ss_cold the first stage is the short one, because the input pair's vgs is largest at −40 °C.

## Boost code for the 14 dB channel

The 14 dB channel, with pads and termination, loses about 11.5 dB at 800 MHz relative to DC. With the earlier sizing (335 Ω loads, 64 µm tails, `vcm` at 0.7·vdd), code 5 made the response flat at 800 MHz within 0.2 dB at ss and ff, measured from the board side of the couplings through the whole front end. Each code now boosts 1.1 to 1.4 dB more at ss, so the flat response lies about one code lower.

Transient runs of 200 PRBS7 bits from the bench transmitter over the channel give the openings below, folded over bits 60 to 186 at the CTLE outputs with `rxmeas.measure.eye` and the sampler clocks held static. They are schematic runs of the present sizing, made by hand with the corner header of the testbench. The pins show an eye of about 50 mV and 0.4 UI before the CTLE.

| Corner | Code | Eye height (mV) | Eye width (UI) |
|---|---|---|---|
| ss | 1 | 667 | 0.906 |
| ss | 2 | 673 | 0.906 |
| ss | 3 | 618 | 0.891 |
| ss | 4 | 584 | 0.875 |
| ss | 5 | 541 | 0.859 |
| tt | 2 | 622 | 0.906 |
| tt | 3 | 583 | 0.906 |
| tt | 4 | 544 | 0.875 |
| ff | 2 | 543 | 0.875 |
| ff | 3 | 534 | 0.906 |

Codes 1 to 3 give the widest eyes at ss and code 3 the widest at ff, so code 3 stays the lane's fixed code until the logic adapts it. The eye favours a code below the flat one because the response of that schematic kept rising to its peak at 1.1 to 1.5 GHz, where the channel carries little data energy. The drawn and resized CTLE peaks lower, at 0.75 to 0.97 GHz (Zero and peak of the top code), and the lane's eye rows are judged on that extraction. The eye heights include the limiting of the low codes, so the eye width is the figure to compare. On the same run the earlier sizing gave 757 mV and 0.891 UI at ss and code 3. The height fell with the DC gain, and the width did not change.

## Design failures and fixes

The first degeneration string had its bypass switches scaled up with their segments (20, 40 and 80 µm for one, two and four units). A wide switch across a long segment left almost none of it in circuit, while the narrow switch on the one-unit segment left half of it, so the code steps alternated between 0.6 and 2.7 dB. The widths now fall as the segment grows (40, 20 and 10 µm), which leaves the same fraction of each segment in circuit and gives steps of 0.8 to 1.7 dB that shrink smoothly toward the top code.

With a 1 pF zero capacitor the top code peaked near 1.9 GHz, gave only 12.1 dB of boost at tt and lost 2.8 dB at DC. The capacitor is now 1.8 pF and one fixed unit was removed from the string.

The first bias mirror used 12 µm wide PMOS devices, which ran at high overdrive at ss, so the CTLE references were 12% low. The PMOS devices are now 40 µm wide and the NMOS devices 4 µm long, which holds every output within −2% to +7% of 50 µA at all three corners.

The pad strap was first the kit's `Rparasitic`. The signoff netlister accepts `cparasitic` as a wire load but reports `Rparasitic` as an unknown subcircuit, so the strap is a 2.5 Ω silicided poly resistor (`rsil`) until the netlister accepts the kit's wire resistor.

The testbench first kept its running minimum of the code step across a failed measure, so a failed run could still report a passing `boost_step_min_db`. Each measure now starts from a sentinel, and the figures are withheld when any sentinel survives.

The tails of the 64 µm sizing fell out of saturation at ss. With the eight sampler loads at code 3, the first stage's tail sat at 0.218 V against a `vdss` of 0.261 V, carried 0.85 mA in place of 1 mA, and the common-mode gain at 1 MHz was 0.073 against 0.033 now. The sources had been sized on the assumption that they stay above 0.2 V, which holds, but the tails needed 0.26 V. Widening the tails fourfold, raising `vcm` to 0.75·vdd and lowering the loads to 297 Ω gave the headroom described under Tail headroom. Tails three times wider, on their own, reached only 23 mV at ss. With `vcm` raised as well and 310 Ω loads, the second stage still had only 48 mV at ss.

The testbench read the tail drains inside the stage instances (`v(xdut.xstage1.srcp)` and the like). With the stage instances renamed, as an extracted netlist renames them, every probe failed and no code was judged, yet the testbench printed its starting value of 1000 mV, which passed the 50 mV row (plain ngspice at tt on a copy with renamed stages). The tail drains and the interstage nets are now pins of the `ctle` cell, the testbench probes them at its own level, each worst case starts from a failing value, and a figure is printed only when all eight codes were judged. `tests/test_ctle_bench.py` runs the testbench on copies with renamed stages.

A pin that an extraction leaves open is dropped by ngspice, so its node does not exist, and a `let` that reads it fails and keeps the vector's earlier value. Every probed value is now set to a failing one before it is read, and the replicas must carry the CTLE supply current, which a pin at any other node upsets. The same check stops the testbench when the tails are resized without their replicas.

The offset row was first met with 9.78 mV against 10 mV on its own seeds, and the pooled sigma at code 7 of 3.25 mV left a fresh set of 30 draws about a 6 to 8% chance of failing it. One group of devices at a time showed the tails as the largest part (2.22 mV at code 7), then the pairs. Tails of twice the width at 0.5 µm gave 2.26 mV, no better, because they run at a larger gm/I. A trial with the longer tails and the second pair alone widened read 2.58 mV on seeds 1 to 30, and its pairs alone 2.74 mV, so the first pair was widened as well. The tails are now 0.9 µm long at the same W/L, the pairs 192 µm and the loads twice their area, which gives 2.22 mV pooled over 60 seeds (Offset). The layout failures met on the way (tail rows into the source buses, load pads against the tie row, cuts at the ends of the tail units) are noted in `doc/notes/ctle_layout.md`.

The tail margin under input first printed errors (`RHS "const.input_signs + 1" invalid`) and no figure. A vector can only be set in the `const` plot from the loop if it was created there while `const` was the current plot, so the running values are now created with the other sentinels at the top of the control block.

The cell's reason for the 1.8 pF zero capacitor still said that the top code peaks at 1.1 to 1.5 GHz, a figure of an earlier schematic. The extraction's wiring and then the wider second pair moved the peak to 0.75 to 0.97 GHz, while the boost and the eye rows still held. The comment now gives the zero (170 to 230 MHz) and the drawn peak from the runs under Zero and peak of the top code, and no device changed.

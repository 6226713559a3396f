# Front end and CTLE

## Design

Each pin enters through `rx_pad`, which holds the kit's 2 kV ESD pair, a MIM capacitor that brings the pin to 200 fF at tt, and a 2.5 Ω strap to the core. `rx_term` terminates each line in a 50 Ω rppd arm to `vcm`. A ten-unit rppd divider holds `vcm` at 0.7·vdd (0.84 V at tt, 0.80 V at ss) with about 30 µA, and 2 pF of MIM decouples it. The pins are AC coupled on the board, so `vcm` also sets the input common mode of the CTLE.

`bias` takes the 50 µA reference into an NMOS diode. Two NMOS copies sink 50 µA each from the PMOS diodes of the ring and the phase detector. A third copy feeds a PMOS diode, whose two copies source 50 µA each into the tail diodes of the CTLE stages. Every mirror device is long (4 µm NMOS, 2 µm PMOS) and runs at low overdrive, so no cascode is needed within the output compliance of the loads.

`ctle` is two equal NMOS stages. Each stage has a 335 Ω rppd load per side, split tails of 1 mA per side mirrored 20:1 from its own 50 µA reference, and a degeneration network between the two sources. The network is a 1.8 pF MIM capacitor in parallel with a string of 56 Ω rppd units (one fixed unit and binary segments of one, two and four units). Each segment is bypassed by an NMOS switch, and a set boost bit opens its switch through an inverter inside the cell. The boost code drives both stages. Each switch is sized at about half the resistance of its own segment, so the bypassed segments leave the same fraction of their resistance in the string and the codes stay evenly spaced in resistance. A higher code raises the degeneration, which lowers the DC gain and leaves the gain near 1 GHz almost unchanged.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| rx_pad | pad | inout | Package pin |
| rx_pad | core | inout | Pin after the 2.5 Ω strap |
| rx_term | inp, inn | inout | Termination arms, on the core side of the pads |
| rx_term | vcm | output | Termination midpoint, 0.7·vdd |
| bias | ibias | input | 50 µA reference current into an NMOS diode |
| bias | i_ctle1, i_ctle2 | output | 50 µA sourced into the CTLE tail diodes |
| bias | i_ring, i_prop | output | 50 µA sunk from the PMOS diodes of the ring and the phase detector |
| ctle | inp, inn | input | Line inputs at the termination |
| ctle | outp, outn | output | Equalized outputs to the eight sampler inputs |
| ctle | boost0, boost1, boost2 | input | Boost code, CMOS levels, boost0 is the LSB |
| ctle | i_ctle1, i_ctle2 | input | Tail references of the first and second stage |

Every cell also has `vdd` and `vss`.

## Running the testbench

You run the CTLE testbench from the project root:

    signoff sim signoff/rx.toml ctle --corner ss

`benches/ctle.sp` drives the pads from 50 Ω sources through the 100 nF board couplings, with `rx_term`, `bias` and the CTLE as in the lane. The outputs carry eight `sampler` instances (four with the clock high and four with it low, as at any instant in the lane), 8 fF on each sampler output and 30 fF of route per output. The testbench sets the operating point at the top code, then runs one .ac sweep per code. Gain is taken from the CTLE pins to its outputs, and boost is the gain at 800 MHz minus the gain at 1 MHz. A measure that fails leaves a sentinel value, and the testbench then withholds `boost_db` and `boost_step_min_db`.

| Figure | Meaning |
|---|---|
| boost_db | Boost of the top code (code 7), dB |
| boost_step_min_db | Smallest rise of boost from one code to the next, dB |
| boost_db_cN, dc_gain_db_cN | Boost and DC gain of code N, dB |
| peak_ghz_cN | Frequency of the gain peak of code N |
| input_cap_ff_cN | Capacitance into one CTLE input at 800 MHz, differential drive |
| supply_ma | CTLE supply current at the top code |
| in_cm_v, mid_cm_v, out_cm_v | Common mode at the input, between the stages and at the output |

## Results

Schematic with estimated wire loads, from `signoff sim` at each corner.

| Code | DC gain tt (dB) | Boost tt (dB) | DC gain ss (dB) | Boost ss (dB) | DC gain ff (dB) | Boost ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 7.33 | 5.36 | 7.04 | 5.78 | 7.53 | 4.72 |
| 1 | 5.83 | 6.97 | 5.82 | 7.13 | 5.90 | 6.37 |
| 2 | 4.48 | 8.46 | 4.70 | 8.36 | 4.44 | 7.92 |
| 3 | 3.24 | 9.82 | 3.69 | 9.48 | 3.12 | 9.35 |
| 4 | 2.11 | 11.06 | 2.77 | 10.50 | 1.90 | 10.67 |
| 5 | 1.07 | 12.21 | 1.91 | 11.44 | 0.79 | 11.89 |
| 6 | 0.10 | 13.27 | 1.12 | 12.30 | −0.25 | 13.03 |
| 7 | −0.80 | 14.26 | 0.39 | 13.10 | −1.21 | 14.07 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Smallest code step (dB) | 0.99 | 0.80 | 1.05 |
| Gain peak, top code (GHz) | 1.20 | 1.05 | 1.32 |
| CTLE supply current (mA) | 3.73 | 3.42 | 4.03 |
| Input common mode (V) | 0.84 | 0.80 | 0.88 |
| Interstage common mode (V) | 0.89 | 0.83 | 0.96 |
| Output common mode (V) | 0.88 | 0.82 | 0.95 |
| CTLE input capacitance per pin at 800 MHz (fF) | 124 | 120 | 125 |
| Pin capacitance of rx_pad at 0.84 V, 800 MHz (fF) | 200 | 217 | 183 |
| Termination arm (Ω) | 50.0 | 54.1 | 46.0 |
| `vcm` divider current (µA) | 31 | 26 | 36 |

The tails run below 1 mA because their drains sit 0.2 to 0.4 V above ground while the reference diode sits at 0.47 to 0.55 V. The shortfall is largest at ss, where it also keeps the output common mode above 0.8 V.

Bias output currents with the bench's 50 µA reference, into fixed voltages that span the loads' operating points:

| Output | Load voltage | tt (µA) | ss (µA) | ff (µA) |
|---|---|---|---|---|
| i_ctle1 | 0.5 V | 51.3 | 50.0 | 53.2 |
| i_ctle2 | 0.7 V | 50.9 | 49.5 | 52.7 |
| i_ring | vdd − 0.7 V | 50.2 | 49.3 | 51.3 |
| i_prop | vdd − 0.5 V | 51.8 | 50.8 | 53.0 |

## Boost code for the 14 dB channel

The 14 dB channel, with pads and termination, loses about 11.5 dB at 800 MHz relative to DC. Measured from the board side of the couplings through the whole front end, code 5 makes the response flat at 800 MHz within 0.2 dB at ss and ff (0.6 dB above flat at tt), and code 3 leaves it 1.8 to 2.4 dB below flat.

Transient runs of 200 PRBS7 bits over the channel give the openings below, folded over 127 bits at the CTLE outputs with the sampler clocks held static. The pins show an eye of about 50 mV and 0.4 UI before the CTLE.

| Corner | Code | Eye height (mV) | Eye width (UI) |
|---|---|---|---|
| ss | 1 | 723 | 0.891 |
| ss | 2 | 782 | 0.906 |
| ss | 3 | 774 | 0.906 |
| ss | 4 | 726 | 0.891 |
| ss | 5 | 678 | 0.875 |
| ss | 6 | 635 | 0.859 |
| ss | 7 | 591 | 0.844 |
| tt | 3 | 709 | 0.891 |
| tt | 4 | 649 | 0.891 |
| tt | 5 | 590 | 0.875 |
| ff | 3 | 622 | 0.906 |
| ff | 5 | 539 | 0.891 |
| ff | 7 | 443 | 0.859 |

Use code 3 at every corner for the 14 dB channel. It sits in the middle of the widest eyes at ss (codes 2 to 4) and gives the widest eye of the codes run at tt and ff. The eye favours a code below the flat one because the response keeps rising to its peak at 1.0 to 1.4 GHz, where the channel carries little data energy. Note that the eye heights are inflated by limiting. With +3 to +4 dB of DC gain at codes 2 and 3, the second stage swings close to its ±0.67 V limit, so the eye width is the figure to compare, and a linear pulse response of the CTLE is only approximate at these codes. Every code meets 100 mV and 0.6 UI at ss, and code 3 leaves four codes above it for a longer channel.

## Design failures and fixes

The first degeneration string had its bypass switches scaled up with their segments (20, 40 and 80 µm for one, two and four units). A wide switch across a long segment left almost none of it in circuit, while the narrow switch on the one-unit segment left half of it, so the code steps alternated between 0.6 and 2.7 dB. The widths now fall as the segment grows (40, 20 and 10 µm), which leaves the same fraction of each segment in circuit and gives steps of 0.8 to 1.7 dB that shrink smoothly toward the top code.

With a 1 pF zero capacitor the top code peaked near 1.9 GHz, gave only 12.1 dB of boost at tt and lost 2.8 dB at DC. The capacitor is now 1.8 pF, one fixed unit was removed from the string, and the loads grew from 320 to 335 Ω. The top code now gives 13.1 dB at ss with a DC gain of −1.2 to +0.4 dB over the corners.

The first bias mirror used 12 µm wide PMOS devices, which ran at high overdrive at ss, so the CTLE references were 12% low. The PMOS devices are now 40 µm wide and the NMOS devices 4 µm long, which holds every output within −2% to +7% of 50 µA at all three corners.

The pad strap was first the kit's `Rparasitic`. The signoff netlister accepts `cparasitic` as a wire load but reports `Rparasitic` as an unknown subcircuit, so the strap is a 2.5 Ω silicided poly resistor (`rsil`) until the netlister accepts the kit's wire resistor.

The testbench first kept its running minimum of the code step across a failed measure, so a failed run could still report a passing `boost_step_min_db`. Each measure now starts from a sentinel, and the figures are withheld when any sentinel survives.

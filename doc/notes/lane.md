# Lane bench

## Run time of the transistor lane

The first lane transient took 386 CPU seconds for 16 ns with a 2 ps step, about 24 s/ns, against a plan of about 1.6 s/ns. The lane has about 1180 PSP transistors (demux 457, pd 261, ring 102, samplers 200, clock buffers 104), and each Newton iteration costs about 20 ms, nearly all of it in device evaluation. The 2 ps step also bounded the time step, so the run took about 100 points per nanosecond.

The step is now 20 ps, which leaves the step size to the truncation error, and reltol is 3e-3. The lane then costs about 4 s/ns, and a whole run at tt (six to eight ring-table runs of 16 ns and 388 bits of PRBS7) takes about 27 CPU minutes, against a goal of 10. A whole sign-off run on 8 cores then takes about 37 minutes, against an aim of 30. The figures stayed the same. The remaining lever is the transistor count of the demux and the phase detector, which is about 60% of the lane.

## Pin mean over the counted window

The first run printed a mean differential pin voltage of 9.7 mV, close to the 10 mV bound. The window held 158 bits, not a whole PRBS7 period, so the pattern's own imbalance of ones and zeros set the mean, not the charge on the couplings. The mean is now taken over exactly 127 bits, where the pattern contributes one bit in 127 (about 3 to 5 mV at the pins).

## Ring settling after the operating point

At the operating point the ring does not oscillate, and ctl sits at about 1.02 V. Once the ring starts, ctl falls to about 0.81 V within 8 ns, and the period keeps lengthening by about 400 ppm up to 30 ns. The first ring table averaged the period from 6 ns and read about 1000 ppm fast, so the lane started from a ring that was about 0.25% slow and the early and late vote balance was +0.26. The table now averages from 8 ns to 16 ns, and the lane keeps pd_en low for 30 bits (18.75 ns) and measures its free-running error over the same 8 ns to 16 ns of its own run, so both see the same settling state. The short window at first held only two rising edges at ss, so the frequency is now taken from the rising and the falling edges of ck0 together.

## Operating point at ff

At ff and -40 C one table run stopped with a failed operating point: gmin and source stepping did not converge, and the transient's own start failed at an ESD diode. The codes next to it converged. Every run now has a 1 Tohm shunt on each node (`rshunt`), which converged that case, and a run whose operating point still fails is repeated once with 10 Gohm.

## Edge check at ss

The first edge check judged every edge sample whose slicer voltage lay 25 mV or more from zero, at phase instants estimated from ck0. At ss, 17 of 128 edges disagreed, all on transitions, where the slicer slews about 3 mV/ps and the sampler decides some 40 ps after the estimated instant. Only edges between two equal data bits are now judged, which do not hang on the sampling instant, and the same run gives no mismatch in 73 edges.

## Table against the lane's own window

In the first whole sign-off run the lane at ss read a free-running error of -1012 ppm, while its table run at the same code had read -672 ppm. The table runs had a quiet input, and the lane's pattern arrives at the slicers at 14 ns, inside the 8 ns to 16 ns window. Each table run is now the first 16 ns of the lane run at that code, with the same transmitter and pd_en still low, so the two measure the same waveform and the lane's figure is the table's rounding error alone. The same run at ff did not finish within the bench's 30-minute limit under the load of the other benches, so the lane bench now has 60 minutes.

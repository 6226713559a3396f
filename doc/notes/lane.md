# Lane bench

## Run time of the transistor lane

The first lane transient took 386 CPU seconds for 16 ns with a 2 ps step, about 24 s/ns, against a plan of about 1.6 s/ns. The lane has about 1180 PSP transistors (demux 457, pd 261, ring 102, samplers 200, clock buffers 104), and each Newton iteration costs about 20 ms, nearly all of it in device evaluation. The 2 ps step also bounded the time step, so the run took about 100 points per nanosecond.

The step is now 20 ps, which leaves the step size to the truncation error, and reltol is 3e-3. The lane then costs about 4 s/ns, and a whole run at tt (eight ring-table runs of 16 ns and 380 bits of PRBS7) takes about 26 CPU minutes, against a goal of 10. The figures stayed the same. The remaining lever is the transistor count of the demux and the phase detector, which is about 60% of the lane.

## Pin mean over the counted window

The first run printed a mean differential pin voltage of 9.7 mV, close to the 10 mV bound. The window held 158 bits, not a whole PRBS7 period, so the pattern's own imbalance of ones and zeros set the mean, not the charge on the couplings. The mean is now taken over exactly 127 bits, where the pattern contributes one bit in 127 (about 3 to 5 mV at the pins).

## Ring settling after the operating point

At the operating point the ring does not oscillate, and ctl sits at about 1.02 V. Once the ring starts, ctl falls to about 0.81 V within 8 ns, and the period keeps lengthening by about 400 ppm up to 30 ns. The first ring table averaged the period from 6 ns and read about 1000 ppm fast, so the lane started from a ring that was about 0.25% slow and the early and late vote balance was +0.26. The table now averages from 8 ns to 16 ns, the same settling state as the lane's quiet window, and the lane measures its free-running error over the same part of its own run.

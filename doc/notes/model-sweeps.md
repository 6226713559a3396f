# Long model runs

Some checks of the design review need more model time than CI allows, so they run outside CI with

    make sweeps

which calls `model/sweeps.py` on the committed tt parameter file (`model/params/tt.txt`, generated from the model bench's tt measurements). It compiles the model with the logic into `build/sweeps/`, runs the cases below four to six at a time, and exits non-zero when any run fails. A run passes when lock rises within 50 µs of the restart, no PRBS error and no lock drop follow, and the fine code at the end lies within 16 to 111, clear of the rails.

| Group | Runs | Set-up |
|---|---|---|
| held | 2 | +300 and −300 ppm, held in lock for 1 ms |
| phase | 32 | +300 and −300 ppm, reference start phase k/16 for k = 0 to 15 |
| shift | 66 | +300 and −300 ppm, ring table scaled in steps of 1/16 of the band step near 400 MHz, from one band step down to one band step up |

## Results

Model with the real logic, `make sweeps` on the tree of the CI run in the README, 6 min 38 s on six cores (22 CPU minutes). Every figure is a model estimate with the noise and jitter of the parameter file (`doc/model.md`).

| Group | Result |
|---|---|
| held | lock at 30.27 µs, then 0 errors in 1,600,537 bits at +300 ppm and in 1,599,561 bits at −300 ppm, no lock drop, fine code 72 and 71 |
| phase | lock at 30.27 to 30.32 µs from every phase at both offsets, 0 errors in about 8,000 bits each, fine code 71 or 72 |
| shift | band step 4.08% near 400 MHz; lock at 30.23 to 31.20 µs, fine code at the end 53 to 78, 0 errors in about 8,000 bits each |

The sweep was run at tt only. The same sweep at ss and ff, and a ramp of the ring table between its −40 °C and 105 °C points while locked, are not run yet.

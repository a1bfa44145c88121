# Time step of the eye transient

## Failure

A full sign-off took 34 min 42 s on 8 cores, over the 30 minutes that CI aims at. The `eye` runs are the longest of it. Each one simulates 45.4 ns of PRBS7 with both drawn cells extracted, and the deck held the step at 2 ps or less, which is 83 points a bit.

## Cause

The bit period is 167 ps and the chain's edges take about 90 ps, so a 2 ps ceiling forces far more points than the gear integrator's own error control asks for. The run time follows the number of points.

## Fix

The `eye` deck (and `ripple_prbs`, which is compared with it) now caps the step at 5 ps. The run folder of `signoff sim signoff/receiver.toml eye --corner typical --samples 0` and of `signoff sim signoff/crossed.toml eye --corner slow_bcs_hot --samples 0` was copied, only the `tran` line was changed, and `ngspice -b run.sp` was timed alone on one thread, with two or three other runs on the machine. `measure/eye.py` read each record.

| Corner | Step ceiling | Eye (mV) | Power (mW) | ngspice time (s) |
|---|---|---|---|---|
| `typical` | 2 ps | 189.50 | 10.4533 | 285 |
| `typical` | 4 ps | 189.18 | 10.4532 | 136 |
| `typical` | 5 ps | 188.96 | 10.4531 | 115 |
| `slow_bcs_hot` | 2 ps | 97.30 | 7.5929 | 294, extraction included |
| `slow_bcs_hot` | 5 ps | 96.86 | 7.5926 | 142 |

The eye moves by 0.3 % at typical and 0.45 % at the slow, low-R, hot crossing, and the power by less than 0.01 %, while each run takes less than half as long. The eye window, its 254 bits and the latency search are unchanged.

# Cancellation loop of the wrong sign

`vcan` must fall as `senp - senn` rises. If the integrator's inputs are swapped, the loop is positive feedback around the mean photocurrent.

## Failure

With `senp` and `senn` swapped in a scratch copy of `avg_loop`, `measure/loop_gain.py` stopped with "no unity-gain crossing" at typical. The check failed, but the run did not say that the loop had the wrong sign.

## Cause

The operating point does not sit at the unstable balance. ngspice settles in the latched state, with `vcan` at 6 mV, MCAN at 237 µA and the differential output at -235 mV. There the integrator's output devices are in triode and the loop gain is -26.5 dB with 180 degrees of phase at 1 Hz, so it never reaches unity.

## Fix

A loop whose gain is negative at the lowest frequency and never reaches unity is now reported with a phase margin of -180 degrees and no crossover frequency. A loop of the right sign with no crossing still stops the run with an error, because it cannot be judged.

| Corner, inputs swapped | Latched state | Loop gain at 1 Hz | Result |
|---|---|---|---|
| typical | `vcan` 6 mV, output -235 mV | -26.5 dB, 180 deg | `phase_margin = -180.00` |
| slow_hot | `vcan` 1.05 V, MCAN off, output +240 mV | -97.8 dB, 180 deg | `phase_margin = -180.00` |
| fast_cold | `vcan` 15 µV, output -834 mV | -121 dB, 0 deg | error, no unity crossing |

At `fast_cold` the latch leaves only feedthrough, so no sign can be read and the run stops with an error. Every case fails the 60 degree limit.

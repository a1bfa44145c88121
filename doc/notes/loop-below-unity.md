# Stage loop that never reaches unity gain

## Failure

The first `stage_loop` run of the whole receiver at typical stopped with "ch3: no unity-gain crossing between 1 and 2e+11 Hz (gain -1.5 dB at most)", so the row could not be judged.

## Cause

The third Cherry-Hooper stage drives the output buffer, whose shunt feedback gives it an input impedance of roughly 1/G_m, about 120 Ω. That load holds the loop gain of CH3's feedback inverter below unity at every frequency (-1.3 dB at most in the sign-off run). `measure/loop_gain.py` treated every loop of the right sign without a crossing as one that it could not judge.

## Fix

A loop whose gain stays below unity over the whole sweep is stable whatever its phase (the small-gain theorem), so a loop of the right sign that never reaches unity is now reported with a margin of 180°, and one of the wrong sign with -180°. A loop still above unity at the top of the sweep is still an error. With this, `stage_loop` prints `pm_ch3 = 180` and takes its worst figure from the other loops (69.9° at typical, CH1).

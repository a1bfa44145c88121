# Bode margin of a nested loop

`measure/loop_gain.py` reads a phase margin off the loop gain at each unity crossing. That margin holds only while the circuit left behind by the break is itself stable, so that the loop gain has no right-half-plane poles.

## Failure

The `gm3` loop of `tia_loop` (break `xtia.xsig:out:xrfb.0`) printed a margin of 231 degrees at typical. The run used `tia_pair` with behavioural stand-ins of `postamp` and `outbuf` (3.3 V/V in total) in a scratch copy of the project. That loop gain is -8.5 dB at 1 Hz, peaks at +18 dB near 2.7 GHz, and its phase rises through +180 degrees above unity gain.

## Cause

Opening R_FB leaves the AVCF loop closed around a G_m3 that has lost its local feedback, and that circuit oscillates. A transient of the same deck with the load side of the break held at its operating point grew from 0.42 V to 1.18 V peak to peak within 2 ns after a 1 µA step of photocurrent. The loop gain therefore has a right-half-plane pole pair, and its Bode phase says nothing about stability. The closed TIA itself is stable, because a 10 µA step at typical overshoots by 0.8 %. Breaking every load on `out` at once (`xmn1.1,xmp1.1,xrfb.0`) does not help either, because that loop gain reaches 180 degrees at 9 MHz with 14 dB of gain.

## Fix

The script now refuses a loop of the right sign whose phase passes -180 or +180 degrees while its gain is at or above unity. It prints the frequency and the gain where that happens and exits with an error, so `tia_loop` fails instead of passing on a meaningless figure. The inner G_m3 loop still needs a measure that applies to nested loops, for example a Nyquist count with the open-loop poles known, or a closed-loop pole or step check.

# Bode margin of a nested loop

`measure/loop_gain.py` reads a phase margin off the loop gain at each unity crossing. That margin holds only while the circuit left behind by the break is itself stable, so that the loop gain has no right-half-plane poles.

## Failure

The `gm3` loop of `tia_loop` (break `xtia.xsig:out:xrfb.0`) printed a margin of 231 degrees at typical. The run used `tia_pair` with behavioural stand-ins of `postamp` and `outbuf` (3.3 V/V in total) in a scratch copy of the project. That loop gain is -8.5 dB at 1 Hz, peaks at +18 dB near 2.7 GHz, and its phase rises through +180 degrees above unity gain.

## Cause

Opening R_FB leaves the AVCF loop closed around a G_m3 that has lost its local feedback, and that circuit oscillates. A transient of the same deck with the load side of the break held at its operating point grew from 0.42 V to 1.18 V peak to peak within 2 ns after a 1 µA step of photocurrent. The loop gain therefore has a right-half-plane pole pair, and its Bode phase says nothing about stability. The closed TIA itself is stable, because a 10 µA step at typical overshoots by 0.8 %. Breaking every load on `out` at once (`xmn1.1,xmp1.1,xrfb.0`) does not help either, because that loop gain reaches 180 degrees at 9 MHz with 14 dB of gain.

## Fix

The script refuses a loop of the right sign whose phase passes -180 or +180 degrees while its gain is at or above unity. It prints the frequency and the gain where that happens and exits with an error, so `tia_loop` fails instead of passing on a meaningless figure.

The inner G_m3 loop is judged by its local loop gain, with the outer loops held open at AC. You add a hold clause to the loop argument:

```
gm3=xtia.xsig:out:xrfb.0@in:xmn2.1,xmp2.1
```

The held terminals (here the G_m2 gates) move to a new node that is joined to the hold net through 1 H and tied to ground through 1 F. The operating point is therefore unchanged, and the held gates carry no signal above a few hertz. Both elements are placed in the testbench copy of the cell only. A hold clause can also hold terminals in another instance path than the break (see "AVCF margin with the cancellation loop held").

Hold the G_m2 gates rather than the feedback pair. Two outer loops enclose G_m3, the AVCF loop through `xmn1` and `xmp1` and the cancellation loop through MCAN, and both reach G_m3 through `in` and G_m2. Holding only the feedback pair (`@out:xmn1.1,xmp1.1`) leaves the cancellation loop closed around an amplifier that has lost its AVCF feedback, so that loop has far more gain than in the real circuit. With that hold, R_FB open and its far end held at the operating point, a 1 µA step of photocurrent at typical made `out` ring at 7.9 MHz (60 mV first peak, decaying by a quarter each half period). The 1 H inductor also loads its hold net with 2πf ohms, which is another reason to hold a net outside the inner loop.

## Results

The runs were `signoff sim signoff/receiver.toml tia_loop --corner NAME` on a copy of the project whose `tia_loop` command was `avcf=xtia.xsig:out:xmn1.1,xmp1.1` followed by the `gm3` argument shown. The copy used `tia_pair` and `avg_loop` as written and simple inverter stand-ins of `postamp` and `outbuf`. Margins are in degrees and crossovers in GHz.

| corner | AVCF margin (crossover) | G_m3 margin, hold at `in` | G_m3 margin, hold at `out` |
|---|---|---|---|
| typical | 75.3 (1.43) | 74.4 (5.38) | 75.6 (6.06) |
| fast_cold | 49.6 (3.57) | 76.6 (6.87) | no margin, phase 181 deg at 10.6 MHz with 4.5 dB |
| slow_hot | 97.7 (0.45) | 75.7 (3.81) | 75.4 (4.43) |
| slow_cold | 90.1 (0.44) | 80.2 (3.28) | -88.5, read at a false crossing at 18 Hz |

With the hold at `out`, the loop gain at slow_cold rises as f from 1 Hz with its phase just above +90 degrees, so the script takes it for a loop of the wrong sign. That column is given only to show why the hold belongs at `in`.

An operating point of the `gm3` deck with and without the hold gave the same `out` (0.6211291 V at typical, 0.6880354 V at fast_cold), `x`, `pd` and `vcan` to seven digits, for either hold.

Note that the hold node follows its net again near the 0.16 Hz resonance of 1 H and 1 F, so the lowest points of the sweep still carry a little of the outer loops. At fast_cold the printed `gain_gm3_db` is 18.7 dB, against 23.1 dB from 100 Hz up. The margin, read at several GHz, is not affected.

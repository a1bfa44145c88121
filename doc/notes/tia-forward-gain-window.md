# TIA forward gain window

## Symptom

Two opposite failures appear as you move R_FB:

- With R_FB = 280 Ω and G_m3 = 24 µm nMOS, the G_m3 loop has a DC return ratio of 7.2 at -180° at `slow_hot` (Tian double injection at the R_FB end). The loop is then positive, the `.op` point is an unstable equilibrium, and `.ac` still prints a smooth but meaningless response.
- With R_FB = 400 Ω or more, the AVCF loop phase margin at `fast_cold` drops to 16 to 21° and the response peaks by 11 to 15 dB.

## Cause

The forward gain is A_v = G_m2 R_FB - G_m2/G_m3. It changes sign where G_m3 R_FB falls to about 1. Every inverter current falls to about 0.4 of typical at `slow_hot` and rises to about 2.4 times typical at `fast_cold`, so G_m3 R_FB moves over a range of about 5 while R_FB is a fixed poly resistor. At `fast_cold` the larger A_v moves the AVCF crossover from 1.4 GHz to 3.6 GHz, close to the poles at `x` and `out`.

## Fix

Keep G_m3 R_FB near 2.2 at `typical` (G_m3 with 28 µm nMOS, R_FB = 330 Ω) and set A_v with G_m2. The G_m3 loop then stays negative at `slow_hot` (DC return ratio 3.6 at 0°) and both loops keep 46° or more at `fast_cold`. The window is narrow. The forward gain is only 0.49 at `typical` and 0.19 at `slow_hot`, so the `slow_hot` bandwidth is 0.76 GHz. At `slow_cold` the G_m3 loop is positive again (return ratio 3.4 at -180°) and the operating point latches. A well-bias loop that narrows the current spread is needed before you can raise R_FB.

Always run the Tian double injection before you read an `.ac` result. Check the sign of the DC return ratio as well as the margin.

## Later change

R_FB is now silicided poly (`rsil`, 235 Ω), with G_m2 at 10 µm and G_m3 at 30 µm of nMOS. Silicided poly falls about 20 % from typical to `fast_cold`, against 8 % for `rppd`, which offsets part of the g_m rise, so the AVCF crossover moves less. The sign-off run on the schematic gives 65.3° (AVCF) and 74.7° (G_m3) at typical and 47.1° and 73.5° at `fast_cold`. The G_m3 loop still has the wrong sign at `slow_cold`.

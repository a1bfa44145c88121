# TIA bandwidth and noise limit

## Symptom

No sizing of the `tia_pair_half` at about 1 mA reaches the 9 GHz bandwidth and the 7 pA/√Hz per half of the architecture plan (Budgets) together. The sizings that were run trace one limit (ngspice .ac and .noise at `typical`, schematic with estimated wire loads, peaking held below 0.5 dB):

| Noise per half (pA/√Hz, in the specification's figure) | Best bandwidth (GHz) |
|---|---|
| 8.0 | 2.3 to 2.9 |
| 9.0 | 3.6 to 4.0 |
| 10.0 | 4.7 to 4.8 |

With 1.5 mA per half, the bandwidth at 9 pA/√Hz rose only from 4.0 to 4.6 GHz.

## Cause

The input node carries about 90 fF (44 fF outside the block) and `out` an estimated 100 fF (28 fF of load plus the MN1 and MP1 gates). An inverter at its own threshold gives only g_m/(2π C_in) of 15.1 GHz at `typical` with its output held, and less once its output carries a load like its own input. The forward amplifier therefore can't give a gain above 1 beyond about 5 GHz, and the AVCF crossover, A_v/(2π Z_T1 C_in), must stay near 1.5 to 2 GHz to keep its margin. With A_v below 1, the output noise of G_m3 and R_FB is referred to the input multiplied by (sC_in)/A_v instead of divided down. MN1, MP1 and their resistors alone give 5.7 pA/√Hz at Z_T1 = 580 Ω, so R_FB, G_m2 and G_m3 must share what is left.

## Fix

There is none within this topology, current and load. The block is sized for a stable operating point at three corners and margin at `fast_cold`, at 3.1 GHz and 9.7 pA/√Hz per half. Any higher target needs a change of plan: lower node capacitance at `out` (a smaller first stage or a lighter next stage), more current, or a narrower g_m spread across corners.

## Later change

The limit above holds for an `rppd` feedback resistor. About 150 sizings with `rppd` all lie on one line, an AVCF margin at `fast_cold` of about 45° less 17° for each GHz of typical bandwidth above 2.76 GHz. With R_FB in silicided poly (see the note on the forward-gain window) the whole receiver reaches 3.34 GHz and 14.0 pA/√Hz at typical with 47.1° at `fast_cold` (sign-off run, schematic).

# MCAN current range

## Symptom

MCAN can't supply 160 µA (the 120 µA mean plus 40 µA for the chain offset) at the slow corners with `vcan` at 0.1 V. With W = 8 µm, L = 0.13 µm and R_C = 2.5 kΩ it supplies 162 µA at `typical`, 223 µA at `fast_cold` and only 110 µA at `slow_hot` (.op with the drain held at the TIA input voltage of each corner). At `slow_hot` and `slow_cold` the averaging loop of the bench needs `vcan` below 0.07 V even for the 120 µA mean.

## Cause

The noise limit of MCAN (2.5 pA/√Hz in the specification's figure) caps its transconductance G_C near 0.3 mS. The current then needs about I/G_C across R_C and the device, which is 0.5 V at 160 µA. Only 1.08 V - 0.55 V = 0.53 V lies between `vdd` and the TIA input at the slow corners. A longer MCAN has a lower threshold but carries less current at the same gate drive (93 µA at L = 0.3 µm and 77 µA at L = 0.5 µm with W = 4 µm at `typical`, against 109 µA at L = 0.13 µm with W = 4 µm).

## Fix

Keep MCAN at L = 0.13 µm and tie its body to its source, which gives about 10 % more current because the R_C drop no longer raises the threshold. The result at `typical` is G_C = 0.26 mS, 2.4 pA/√Hz of noise and about 4 fF on `pd`. The slow corners still fall short by 40 to 50 µA. A lower R_C would trade the noise limit for range, so the choice belongs to the receiver noise budget.

## Later change

With the wells forward-biased the noise budget allows the lower R_C. R_C is now 1.25 kΩ (`rppd`, 1 µm wide), and a copy of the `offset` deck at a 140 µA mean gives `vcan` of 0.19 V at `slow_hot` and 0.15 V at `slow_cold` (schematic, both wells held at 0.45 V and 0.65 V by a stand-in for the body-bias loop). MCAN and R_C now give 8 % of the input noise power. The loop corner at `fast_cold` rose with G_C, so C_I grew to 12 pF (see the note on the chain sized for the well-biased corners).

# TIA input node pulled off threshold

## Symptom

The input node of a `tia_pair_half` sits well below the G_m2 threshold at a slow corner, G_m2 runs with its nMOS nearly off, and the bandwidth collapses. With MN1 and MP1 at L = 0.2 µm the input node fell to 0.46 V at `slow_hot` (G_m2 threshold 0.55 V) and the half reached 0.55 GHz, against 4.0 GHz at `typical` (ngspice .op and .ac of the schematic with estimated wire loads).

## Cause

The AVCF loop holds `out` at the voltage where MN1 and MP1 carry equal current. The forward amplifier reaches that voltage only if its input moves away from the G_m2 threshold by the difference between this balance voltage and the G_m3 threshold, divided by A_v. A_v is below 1 in this design, so a 20 to 45 mV difference moves the input node by 50 to 150 mV. MN1 and MP1 at L = 0.2 µm balance 30 to 45 mV below an L = 0.13 µm inverter, because their thresholds are lower.

## Fix

Give MN1 and MP1 the signal-path length (0.13 µm) and a P/N width ratio of 2.75, and give G_m2 and G_m3 a ratio of 2.5. The balance voltage then stays within 10 mV of the inverter threshold at all four corners (.op of the degenerated pair with its drains at the inverter threshold), and the input node stays within 5 mV of the G_m2 threshold at `typical`, `slow_hot` and `fast_cold`. The longer devices would have raised Z_T1 from 580 Ω to 640 Ω, so you can only use them with a matching change of the inverter ratios at every corner.

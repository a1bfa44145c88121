# Body bias at the crossed corners

## Failure

At the crossings of the supply (1.08 and 1.32 V) and temperature (0 and 100 C) ranges with the corners `typical`, `slow_hot`, `fast_cold`, `fast_wcs` and `slow_bcs`, the body-bias block failed two benches (`signoff sim bench/crossed.toml startup bias_loop --corner typical,slow_hot,fast_cold,fast_wcs,slow_bcs --at vdd=1.08,1.32 --at temp=0,100 --samples 0 --schematic`, on the chain and block as merged before this fix).

- `startup.bias_settle` read the whole 30 µs window at eight crossings, every one at 100 C with a loop that asks for zero forward bias. At `typical`, 1.32 V and 100 C (`bias_demand = -0.41`) the p-well ended at 0.0007 V but the n-well 0.116 V below `vdd`, so the check for wells at the wrong limit fired. Two cold crossings of `fast_wcs` read 20.4 µs.
- `bias_loop` printed a margin of -180 deg at `fast_wcs`, 1.32 V, 0 C (`gain_db = -196.69`, reference not moved), stopped at `fast_wcs`, 1.32 V, 100 C because the forward bias ran only from 0.001 to 0.157 V over -40 to 40 µA, and stopped at `slow_bcs`, 1.08 V, 100 C because the moved loop had only 5.8 dB at 1 Hz.

## Cause

The rectified drive only pushes a well forward. A well that the amplifier releases rests on its 150 kΩ load alone. At 100 C the n-well leaks near 1 µA to the substrate, which leaves 0.1 to 0.15 V of forward bias on that load while the p-well reaches its rail. Most of that leakage is the collector junction of the `pnpMPA` devices in `rx_afe` and `body_bias`. In a scratch `.op` at `typical`, 1.08 V and 100 C, removing both of them cut the split between the wells from 0.156 to 0.047 V, while removing the `ddnwpsub` devices changed it by less than 1 mV. The same load sets a 6.75 µs discharge of the well bypass, which made the cold `fast_wcs` crossings slow.

The first `bias_loop` failure is in the bench. With both wells at the zero-bias rail the amplifier is fully steered and the loop has no gain, so the printed -196.69 dB is rounding noise, and its sign decided that the loop was of the wrong sign and was not to be moved. The second is also in the bench. At `fast_wcs`, 1.32 V and 100 C the replica copy draws so much more than its target that 40 µA into the sense node can't bring the loop back into its range. The third is in the circuit. At `slow_bcs`, 1.08 V and 100 C the loop moved to 0.25 V of forward bias has 5.8 dB of DC gain, below the 6 dB at which the bench can tell a crossover from a limit.

## Fix

- A rest drive was added to `body_bias`. A second pair of rectifier nodes (`restp`, `restn`) takes the part of the difference of the two halves' currents that steers away from forward bias and mirrors it, four times, onto a PMOS from `vdd` to `vbp` and an NMOS from `vbn` to `vss`. Once a well is at its rail its device sits in triode and carries only the well's leakage. The copy of the forward half at these nodes is 1.25 times the copy of the other half, so the rest drive stays off near balance, where mirror offsets would otherwise turn it on and split the two wells.
- The tail resistor `xrb` was shortened from 30 to 22 µm, which raises the tail to about 10 µA at typical (an `.op` of the `startup` deck gave 9.93 µA in `xmtail`) and the loop's DC gain by 1.3 to 2 dB. The forward-bias limits rise by 10 to 16 mV, because more of the drive ends in the limit junctions.
- `bias_loop` moves the reference over -100 to 100 µA instead of -40 to 40 µA, and it prints the current that it moved. A loop gain below -150 dB at 1 Hz has no readable sign, so the bench moves such a loop as well. The sweep then judges the sign, and a forward bias that falls as the sense node rises still prints a margin of -180 deg.

The table gives every crossing before and after the fix. The figures after it come from `signoff sim bench/crossed.toml startup bias_loop --corner typical,slow_hot,fast_cold,fast_wcs,slow_bcs --at vdd=1.08,1.32 --at temp=0,100 --samples 0 --schematic -j 3`. The loop gain and margin are those at the moved point where `bias_loop` moves the reference.

| Corner | Supply (V) | Temperature (C) | `bias_settle` before / after (µs) | Forward bias after, p-well / n-well (V) | `phase_margin` before / after (deg) | Loop gain at 1 Hz before / after (dB) |
|---|---|---|---|---|---|---|
| `typical` | 1.08 | 0 | 19.0 / 18.7 | 0.433 / 0.453 | 96.69 / 93.79 | 17.24 / 19.42 |
| `typical` | 1.08 | 100 | 8.8 / 7.1 | 0.090 / 0.246 | 104.45 / 101.4 | 12.33 / 13.6 |
| `typical` | 1.32 | 0 | 17.5 / 1.9 | 0.000 / 0.000 | 90.6 / 88.6 | 22.74 / 24.26 |
| `typical` | 1.32 | 100 | 30.0 / 1.9 | 0.000 / 0.009 | 96.45 / 95.26 | 17.96 / 19.22 |
| `slow_hot` | 1.08 | 0 | 15.5 / 10.6 | 0.685 / 0.667 | 109.03 / 105.92 | 10.47 / 11.77 |
| `slow_hot` | 1.08 | 100 | 9.8 / 8.5 | 0.458 / 0.421 | 120.44 / 114.06 | 9.32 / 10.88 |
| `slow_hot` | 1.32 | 0 | 19.2 / 19.7 | 0.125 / 0.129 | 93.88 / 92 | 19.83 / 21.35 |
| `slow_hot` | 1.32 | 100 | 30.0 / 2.3 | 0.000 / 0.011 | 100 / 97.86 | 16.64 / 18.14 |
| `fast_cold` | 1.08 | 0 | 9.7 / 9.8 | 0.128 / 0.147 | 96.8 / 94.32 | 16.37 / 17.88 |
| `fast_cold` | 1.08 | 100 | 30.0 / 2.0 | 0.000 / 0.014 | 103.16 / 104.26 | 13.7 / 13.55 |
| `fast_cold` | 1.32 | 0 | 12.5 / 1.6 | 0.000 / 0.000 | 88.4 / 85.98 | 23.68 / 25.27 |
| `fast_cold` | 1.32 | 100 | 30.0 / 1.6 | 0.000 / 0.009 | 94.55 / 95.66 | 18.17 / 18.24 |
| `fast_wcs` | 1.08 | 0 | 20.4 / 2.5 | 0.000 / 0.000 | 92.68 / 90.68 | 21.14 / 22.82 |
| `fast_wcs` | 1.08 | 100 | 30.0 / 2.1 | 0.000 / 0.010 | 99.77 / 98.85 | 16.83 / 17.87 |
| `fast_wcs` | 1.32 | 0 | 20.4 / 1.9 | 0.000 / 0.000 | -180 / 85.41 | -196.69 / 28.48 |
| `fast_wcs` | 1.32 | 100 | 30.0 / 1.8 | 0.000 / 0.009 | error / 92.56 | error / 22.08 |
| `slow_bcs` | 1.08 | 0 | 9.8 / 6.8 | 0.696 / 0.685 | 122.28 / 119.09 | 6.14 / 6.91 |
| `slow_bcs` | 1.08 | 100 | 6.3 / 6.1 | 0.484 / 0.457 | error / 123.75 | error / 6.77 |
| `slow_bcs` | 1.32 | 0 | 12.1 / 12.0 | 0.303 / 0.327 | 94.95 / 92.67 | 18.19 / 19.78 |
| `slow_bcs` | 1.32 | 100 | 5.8 / 2.4 | 0.015 / 0.161 | 110.65 / 111.5 | 9.38 / 7.9 |

The slowest crossing is `slow_hot` at 1.32 V and 0 C (19.7 µs, 19.2 µs before). There the loop regulates near 0.13 V, inside the rest drive's dead band, so the last part of the settling is the 150 kΩ discharge of the well bypass. The n-well still sits about 0.15 V more forward than the p-well at the 100 C crossings where the loop regulates near zero bias (`typical` at 1.08 V, `slow_bcs` at 1.32 V), because the rest drive is off there and the n-well's leakage flows in its load. The largest block current is 143.8 µA, at `fast_cold`, 1.32 V and 100 C.

The whole crossed run with the chain's benches (`signoff sim bench/crossed.toml ac tia_loop stage_loop cancel_loop bias_loop startup` with the same corners and options) met `bias_stability` (85.4 to 123.8 deg) and `bias_startup` (1.6 to 19.7 µs) at every crossing after the fix. The rows that it still misses belong to the chain and were missed before it as well. These are the transimpedance and bandwidth at `slow_bcs`, 1.08 V (53.39 dBΩ and 2.418 GHz at 100 C, against 53.14 dBΩ and 2.356 GHz before), `tia_stability` and `startup.settle` at `fast_wcs`, 1.32 V, and `bandwidth_stretch` at nine crossings.

At the four signed corners (`signoff sim signoff/receiver.toml ac eye startup bias_loop --corner typical,slow_hot,slow_cold,fast_cold --schematic --samples 0 -j 3`):

| Corner | Forward bias, p-well / n-well (V) | `bias_settle` (µs) | `phase_margin` (deg) | Bandwidth (GHz) | Eye (mV) | `startup.settle` (µs) |
|---|---|---|---|---|---|---|
| typical | 0.045 / 0.063 | 7.9 | 94.6 | 3.948 | 469.5 | 4.84 |
| slow_hot | 0.458 / 0.421 | 8.5 | 114.1 | 3.182 | 285.4 | 10.61 |
| slow_cold | 0.685 / 0.667 | 10.6 | 105.9 | 3.599 | 449.7 | 9.11 |
| fast_cold | 0.000 / 0.000 | 1.6 | 86.0 | 6.294 | 952.1 | 3.02 |

Before the fix the same run gave 0.053 / 0.054 V, 0.448 / 0.414 V, 0.669 / 0.652 V and 0 / 0 V of forward bias, 3.944, 3.140, 3.492 and 6.294 GHz, and eyes of 469.0, 277.2, 427.5 and 952.1 mV.

With the drains of the input pair swapped in a scratch copy of `body_bias`, `startup.bias_settle` reads 30 µs and `bias_loop.phase_margin` -180 deg at all four signed corners (`signoff sim signoff/receiver.toml startup bias_loop --corner typical,fast_cold,slow_hot,slow_cold --schematic --samples 0`). At `fast_cold` and `slow_cold` the swapped loop's gain lies below the sign floor (-162.8 and -213.1 dB), and the sweep catches it, with the forward bias falling from 0.722 to 0.038 V and from 0.563 to 0.391 V over -100 to 100 µA.

## Attempts

The crossed run and the signed run below are the two commands above, each on the block as it stood at that attempt. The scratch `.op` decks are copies of the `startup` deck of a crossed run, cut to an operating point, with the block's sizes edited.

| Change | Result | Run |
|---|---|---|
| Rest drive with equal copies, output four times the diode | Every `bias_settle` below 19.1 µs and both wells within 11 mV of their rails wherever the loop asks for zero bias. `bias_loop` still failed at three crossings, and typical split to 0.024 / 0.075 V | crossed run and scratch `.op` of typical |
| As above, with the well drives at twice their diodes, limit junctions at 1200 µm and the bench's wider range and sign floor | Every crossing passed (`bias_settle` at most 18.1 µs, margin at least 69 deg, 10.7 dB at `slow_bcs`, 1.08 V, 100 C), but typical split to 0.020 / 0.088 V and `typical` at 1.08 V and 0 C to 0.418 / 0.501 V | crossed and signed runs |
| As above, with the rest drive's dead band at 1.5, 1.25 and 1.1 | The splits near balance stayed (typical at 0.025 / 0.085 V with 1.1), because the doubled well drive doubles the mirror offsets, and at 1.5 and 1.25 `slow_hot` at 1.32 V and 0 C settled in 20.7 and 20.6 µs | crossed runs, signed run at 1.1 |
| Scratch `.op` at typical, `typical` at 1.08 V and 0 C, `slow_bcs` at 1.32 V and 100 C and `slow_hot` at 1.32 V and 0 C, well drive at one, one and a half and two times | Only the single drive keeps the splits of the merged block | scratch `.op` decks |
| Single well drive, dead band 1.25, limit junctions back at 400 µm, tail at about 10 µA | Every crossing and signed corner passes, as tabled above | crossed and signed runs |

# Crossed corners

`make crossed-corners` runs the shortest bench of each block (`ac`, `tia_loop`, `stage_loop`, `cancel_loop`, `bias_loop` and `startup`) at every process with its own passives, at both supply ends and both temperature ends, and at fast transistors with high R and C and slow transistors with low R and C. The record that it writes into the documents (Crossed corners) names its run. The drawn cells are simulated as extracted.

## First cut

The plan's grid of the first cut showed that low supply and cold starve every process (tt at 1.08 V and 0 °C gave 39.8 dBΩ and 0.85 GHz) and that high supply and heat give the most peaking (4.8 dB at ff, 1.32 V, 100 °C). With the body-bias loop and the resized chain, tt at 1.08 V and 0 °C gives 68.8 dBΩ and 3.75 GHz, and no crossing peaks by more than 0.01 dB.

## Failure

These crossings failed in the first runs of the new chain with both drawn cells extracted:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss, low R and C, 1.08 V, 0 and 100 °C | transimpedance | 55.1 and 52.6 dBΩ (54.7 and 52.0 dBΩ in the record) | ≥ 58 dBΩ |
| ss, low R and C, 1.08 V, 0 and 100 °C | bandwidth | 2.61 and 2.37 GHz (2.60 and 2.32 GHz in the record) | ≥ 3 GHz |
| ff, high R and C, 1.32 V, 0 and 100 °C | TIA phase margin | 23.8 and 24.6° (27.5 and 28.8° in the record) | ≥ 45° |
| ff, high R and C, 1.32 V, 0 and 100 °C | start-up | not settled in 30 µs (the output ends 28 and 25 mV from its operating point) | ≤ 20 µs |
| ff and tt with their own passives, 1.32 V, 100 °C | TIA phase margin | 44.4 and 44.5° | ≥ 45° |
| eight crossings at 100 °C | bias start-up | 30 µs | ≤ 20 µs |
| three crossings at 1.32 V or 100 °C | bias loop margin | no figure | ≥ 60° |

The last two groups belonged to the body-bias block and are mended (see the note on the body bias at the crossed corners). The fast, hot TIA margin is mended by the trim of the bypass MIM and R_FB in the note on the TIA margin at the fast, hot crossing, after which the crossed-corner record was made, on the receiver as it stands, with the output buffer at 33 fingers.

## Cause of the rest

Every gain of the chain is a g_m·R product, and the feedback resistors (`rsil` with `rhigh`) were chosen because they rise about 18 % with the kit's high-R corner and fall about 18 % with its low-R corner. At the signed corners the resistor corner moves with the transistors (ss with high R, ff with low R), so the resistor offsets part of the g_m spread. At the crossings it moves against them and adds to the spread. At ss with low R and C the body-bias loop already sits at its junction limit, so it can't add g_m, and at ff with high R and C it sits at zero forward bias and can't reverse-bias the wells. No sizing of this chain holds both ends, because the same R_FB that sets the `slow_hot` bandwidth (3.07 GHz) sets the `fast_cold` margin (46.75°).

The start-up failure at ff with high R and C shares its crossing with the 24° TIA margin. Its cause was not run down further.

## Attempts

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | Every feedback resistor in `rppd` of the same nominal value (about ±8 % over the R corners against ±18 %) | ss, low R and C, 1.08 V, 100 °C: 55.9 dBΩ and 2.66 GHz. ff, high R and C, 1.32 V: 33.5 and 34.0°. The signed corners lose `slow_hot` (2.63 GHz) and `fast_cold` (40.1°) | `signoff sim bench/crossings.toml ac tia_loop --schematic`, scratch copy |
| 2 | Bypass of the degeneration resistors from 40 fF to 58 fF and to 28 fF, and R_FB 4 % lower, extracted | the trade of the note on the TIA margin at the fast, hot crossing. At ff, high R and C, 1.32 V, 0 °C the margin moves only from 23.8 to 18.1 and 28.8° | `tia_loop` at that crossing, extracted |

A remedy needs gains that don't rest on g_m·R, or a body bias that can reverse-bias the wells at the fast corners and go past the junction limit at the slow ones. Both change the architecture.

## Fix

None within this architecture. The failing crossings are corners of `signoff/crossed.toml`, with the rows that failed there, and their items stand in `signoff/pending` with their figures.

## Revision 2

The tuned feedback resistors of revision 2 were sized for every crossing (note on the tuned feedback resistors), and `signoff/crossed.toml` now holds every row that the receiver holds at every corner at its four crossings. `signoff run signoff/crossed.toml`, which CI runs, gives the figures of the README. Two rows stay open there:

- The bandwidth at ss with low R and C, 1.08 V and 100 °C, 2.99 GHz against 3 GHz. The wells sit at their junction limit and the shunts rest just on, so the chain has no g_m left to add, and turning the shunts further on costs that crossing its transimpedance before it buys bandwidth (note on the bandwidth at `slow_hot`). Attempts: `rppd` feedback resistors (attempt 1 above, 2.66 GHz), the bypass and R_FB trim (attempt 2), and the tuned resistors (2.32 GHz raised to 2.97 GHz, then 2.99 GHz with the shunts resting just on).
- The body-bias loop's margin at the same crossing, which can't be shown because the well loop has 3.2 to 3.4 dB of gain there once its reference is moved into range. The note on the well loop's gain records its attempts.

`make crossed-corners` now adds `eye` and `noise` to its runs. Its record (Crossed corners) was not made again on the final design in this revision: the run was stopped after 54 of its 160 runs (all `ac` and `noise` runs and 14 `eye` runs), because each `eye` run on the extracted cells takes 5 to 12 minutes of one core. Those 54 runs were made on the commit before the shunts' rest at the slow corners was raised (note on the bandwidth at `slow_hot`), so the ss rows below are those of the shunts fully off there, and the `eye` column is partly empty. They come from `signoff sim bench/crossings.toml ac noise eye ... --corner typical,slow_hot,fast_cold,fast_wcs,slow_bcs --at vdd=1.08,1.32 --at temp=0,100 --samples 0` (read from its run folders, as the record could not be written).

| Process | Supply (V) | Temperature (°C) | Z_T (dBΩ) | Bandwidth (GHz) | Peaking (dB) | Noise (pA/√Hz) | Eye (mV) |
|---|---|---|---|---|---|---|---|
| ff, high R and C | 1.08 | 0 | 63.3 | 3.52 | 0.22 | 11.3 | not run |
| ff, high R and C | 1.08 | 100 | 63.9 | 3.91 | 0.25 | 13.6 | not run |
| ff, high R and C | 1.32 | 0 | 72.1 | 5.00 | 0.51 | 10.8 | not run |
| ff, high R and C | 1.32 | 100 | 74.5 | 5.00 | 0.69 | 12.4 | not run |
| ff, low R and C | 1.08 | 0 | 63.6 | 4.03 | 0.30 | 12.3 | 169 |
| ff, low R and C | 1.08 | 100 | 60.0 | 4.22 | 0.23 | 15.5 | 158 |
| ff, low R and C | 1.32 | 0 | 66.6 | 5.79 | 0.40 | 12.4 | 390 |
| ff, low R and C | 1.32 | 100 | 68.0 | 5.78 | 0.49 | 14.3 | not run |
| ss, high R and C | 1.08 | 0 | 71.6 | 3.21 | 0.44 | 9.7 | 403 |
| ss, high R and C | 1.08 | 100 | 67.8 | 2.97 | 0.30 | 11.1 | 228 |
| ss, high R and C | 1.32 | 0 | 69.9 | 4.32 | 0.57 | 11.7 | 293 |
| ss, high R and C | 1.32 | 100 | 65.0 | 4.13 | 0.25 | 13.7 | 240 |
| ss, low R and C | 1.08 | 0 | 64.0 | 3.29 | 0.29 | 11.1 | not run |
| ss, low R and C | 1.08 | 100 | 59.7 | 2.97 | 0.20 | 13.2 | not run |
| ss, low R and C | 1.32 | 0 | 69.8 | 5.09 | 0.96 | 12.9 | not run |
| ss, low R and C | 1.32 | 100 | 63.1 | 4.54 | 0.27 | 15.2 | not run |
| tt, typical R and C | 1.08 | 0 | 70.6 | 3.70 | 0.48 | 10.9 | 290 |
| tt, typical R and C | 1.08 | 100 | 61.9 | 3.42 | 0.22 | 13.5 | 133 |
| tt, typical R and C | 1.32 | 0 | 65.7 | 4.91 | 0.31 | 12.2 | 287 |
| tt, typical R and C | 1.32 | 100 | 66.0 | 4.89 | 0.33 | 14.0 | 335 |

Every one of these crossings held the transimpedance and peaking limits except ss with low R and C at 1.08 V and 100 °C, and every bandwidth but that crossing and `slow_hot` (2.97 GHz each, before the fix) held 3 GHz. The noise limit applies only at typical and `slow_hot`, so the 15.2 and 15.5 pA/√Hz at 100 °C with low R and C at other processes are given for information. The peaking rise that the plan feared at high supply and heat is gone: no crossing peaks by more than 1 dB over the whole sweep.

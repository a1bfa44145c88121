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

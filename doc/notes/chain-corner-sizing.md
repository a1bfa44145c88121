# Gain chain sized for the well-biased corners

The gain chain is sized at each corner with both wells forward-biased where the body-bias loop leaves them: about 0.05 V at `typical`, 0.45 V at `slow_hot`, 0.65 V at `slow_cold` and 0 V at `fast_cold`. Every figure in this note comes from `signoff sim signoff/receiver.toml BENCH --corner CORNER` on the schematic, with `body_bias` replaced for the run by a fixed bias on both wells, each from an ideal source through 1 kΩ with 10 pF to its rail. That stand-in is a test fixture and is not part of the project, so you must repeat these runs once the regulating loop is in place. The fast, hot crossing (ff, 1.32 V, 100 °C) is `--corner fast_cold --at temp=100`. Offset and ripple were run with `--samples 0` unless a sample count is given.

## Sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| `tia_pair` | MN1, MP1 | 5 µm and 13.75 µm, L = 0.13 µm | A lighter load on `out`, which sets the AVCF margin at `fast_cold` |
| | R_SN, R_SP | `rppd`, 687 Ω, each bypassed by 28 fF of MIM (40 fF on the schematic) | Z_T1 = 909 Ω at typical and lower noise from the pair and its resistors. The bypass adds phase lead to the AVCF loop |
| | G_m2 | 12 µm and 30 µm | Keeps the noise of G_m2 and of R_FB, referred through it, low |
| | R_FB | `rsil` 160 Ω in series with `rhigh` 192 Ω (170 Ω of `rsil` on the schematic) | Holds the forward gain at both slow corners and lowers it at the fast, hot crossing |
| | R_C | `rppd`, 1.25 kΩ | MCAN gives 140 µA with `vcan` at 0.19 V (`slow_hot`) and 0.15 V (`slow_cold`) |
| `postamp` | CH1 transconductor | 7 µm and 17.5 µm | Lighter load on the TIA output |
| | R_F of CH1, CH2, CH3 | `rsil` and `rhigh` in equal parts, 836, 886 and 319 Ω | The pair rises 22 % at `slow_hot` and 18 % at `slow_cold` |
| `avg_loop` | C_I | 12 pF MIM, 90 µm square | Loop corner of 1.6 MHz at `fast_cold` with the higher Z_T and the lower R_C |

The resistor values below come from single-resistor runs of the kit's models at each corner's resistor corner and temperature. The high-resistance poly rises at the cold corner and falls at the hot fast one, while the silicided poly rises at the hot corner, so a series pair of the two tracks the g_m that the inverters lose at both slow corners.

| Resistor | `typical` | `slow_hot` | `slow_cold` | `fast_cold` | ff, 100 °C |
|---|---|---|---|---|---|
| R_FB (Ω) | 362 | 435 | 427 | 294 | 307 |
| CH1 R_F (Ω) | 836 | 1013 | 979 | 678 | 717 |
| R_SN, R_SP (Ω) | 687 | 753 | 747 | 624 | 628 |

## Feedback products at the corners

The forward gain of the TIA, A_v = G_m2 R_FB - G_m2/G_m3, and each Cherry-Hooper stage's gain, (G_m1/G_m2)(G_m2 R_F - 1), need their G·R product at 3 or more. The table lists the product with the summed g_m of both devices of the inverter from the `.op` of a copy of the `ac` deck.

| Product | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| G_m3 R_FB | 5.8 | 5.5 | 5.6 | 8.4 |
| CH1 G_m2 R_F | 5.1 | 4.9 | 4.8 | 7.4 |
| CH2 G_m2 R_F | 5.8 | 5.6 | 5.6 | 8.5 |
| CH3 G_m2 R_F | 3.2 | 3.1 | 3.1 | 4.6 |

## Results

| Row | Limit | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|---|
| Transimpedance (dBΩ) | ≥ 58 | 69.5 | 67.6 | 68.7 | 83.5 |
| Bandwidth (GHz) | ≥ 3 | 3.86 | 3.17 | 3.36 | 6.19 |
| Peaking (dB) | ≤ 1.5 | 0 | 0 | 0 | 0.002 |
| Loop corner (MHz) | ≤ 2 | 0.26 | 0.12 | 0.18 | 1.62 |
| Noise (pA/√Hz) | ≤ 15 | 11.40 | 11.70 | 10.20 | 11.04 |
| Supply ripple (µA) | ≤ 3 | 8.68 | 7.48 | 9.40 | 2.59 |
| Offset, one sample (mV) | ±30 | -0.49 | 0.46 | 0.72 | -1.19 |
| Eye (mV) | ≥ 110 | 464 | 293 | 410 | 952 |
| Power (mW) | ≤ 12 at typical | 11.81 | 8.30 | 7.84 | 28.6 |
| TIA margin (°) | ≥ 45 | 61.2 | 63.1 | 61.4 | 48.4 |
| Stage margin (°) | ≥ 45 | 68.0 | 67.2 | 65.5 | 68.3 |
| Cancellation margin (°) | ≥ 60 | 87.0 | 89.5 | 88.6 | 70.6 |
| Start-up (µs) | ≤ 20 | 4.9 | 9.7 | 7.1 | 2.9 |

At the fast, hot crossing the same runs give 83.2 dBΩ, 6.08 GHz, no peaking (0.0003 dB), a loop corner of 1.09 MHz, 46.9° for the AVCF loop and 70.8° for the worst stage. Before this change that crossing peaked by 4.8 dB with 23.8° of AVCF margin.

Every row but the supply ripple is met at the four corners with the stand-in bias. The power at typical stays under the limit but above the 11.3 mW budget. Over 30 mismatch samples at typical the offset is 5.90 mV at 3σ (`signoff sim signoff/receiver.toml offset --corner typical`), and the supply ripple over 20 samples is 7.10 to 9.87 µA.

## Sensitivity to the well bias

The slow-corner rows depend on the bias that the loop reaches. The same `ac` and `tia_loop` runs with the stand-in set to other values gave:

| Corner | Forward bias (V) | Z_T (dBΩ) | Bandwidth (GHz) | AVCF margin (°) |
|---|---|---|---|---|
| `typical` | 0 / 0.05 / 0.1 | 67.6 / 69.5 / 71.4 | 3.66 / 3.86 / 4.07 | 62.7 / 61.2 / 59.5 |
| `slow_hot` | 0.40 / 0.45 / 0.50 | 64.8 / 67.6 / 70.3 | 2.94 / 3.17 / 3.40 | 65.2 / 63.1 / 60.9 |
| `slow_cold` | 0.55 / 0.65 / 0.70 | 60.8 / 68.7 / 72.4 | 2.68 / 3.36 / 3.69 | 67.0 / 61.4 / 58.3 |

The bandwidth row therefore needs about 0.42 V at `slow_hot` and 0.61 V at `slow_cold`. A loop that stops short of those values leaves the slow-corner bandwidth below 3 GHz.

## Slow-corner bandwidth and the AVCF margin

With the first cut's silicided-poly R_FB the TIA half reached only 2.85 GHz at `slow_cold` (2.44 GHz for the whole receiver), because that resistor rises just 3 % there while G_m3 falls to 0.82 of typical. Replacing part of it with high-resistance poly raised the TIA to 3.6 GHz at both slow corners with the same typical gain.

The `slow_hot` bandwidth and the AVCF margin at `fast_cold` then trade against each other. About 50 sizings of R_S, R_FB, G_m2, G_m3, MN1/MP1 and the CH1 input all lie close to one line, 45° at `fast_cold` for about 3.0 GHz at `slow_hot`, with 15° to 20° lost for each further GHz. Every resistor of the kit is lowest at `fast_cold`, where g_m is 1.8 times typical, so no choice of resistor type moves that corner alone. Unloading the TIA's `out` node (the narrower MN1, MP1 and CH1 input) moved the line by about 2°.

A MIM capacitor of about 40 fF across each degeneration resistor moved it by about 5°. It puts a zero in the pair's transconductance, 1/(2π R_S C_S), near 6 GHz, which gives the AVCF loop phase lead near its crossover. On its own it raised the `fast_cold` margin from 45.4° to 57.4° and cost 0.43 GHz at `slow_hot`. A larger R_FB then spent that margin on bandwidth, to 48.4° with 3.17 GHz.

Gate length was tried as well. With L = 0.2 µm throughout, the spread of g_m shrinks (0.82 to 1.61 times typical against 0.79 to 1.79 at 0.13 µm, with the stand-in bias), and the AVCF margin at `fast_cold` rises to 50°. The larger gate capacitance costs more, and the receiver falls to 2.5 GHz at `slow_hot`. A 0.2 µm G_m2 alone gives 61° at `fast_cold` and 2.2 GHz at `slow_hot`. All devices of the chain therefore stay at 0.13 µm.

## Transimpedance at `fast_cold`

The budget caps the `fast_cold` transimpedance near 70 dBΩ. This sizing gives 83.5 dBΩ, so the cap is not met. Every gain of the chain is a g_m·R product, and the 1.8 times higher g_m at `fast_cold` meets resistors that are only 10 to 20 % lower there. Two ways of lowering the post-amplifier's gain were tried with an earlier TIA sizing (Z_T1 = 762 Ω), a CH2 transconductor of half the width and a CH2 R_F of 0.55 times the value. Both brought `fast_cold` to 78 dBΩ, but the supply ripple at typical rose from 9.0 µA to 17.0 and 17.2 µA and the noise from 12.3 to 13.0 and 13.2 pA/√Hz, because both are referred to the input through the gain ahead of CH3 and the buffer. The chain therefore keeps its gain, and the `fast_cold` loop corner is set by C_I instead.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| 2.44 GHz at `slow_cold` | `rsil` R_FB rises only 3 % at `slow_cold` | R_FB split between `rsil` and `rhigh` |
| MCAN tops out near 110 µA at both slow corners | 2.5 kΩ R_C drops 0.35 V at 140 µA | R_C halved to 1.25 kΩ. MCAN and R_C now give 8 % of the input noise power |
| Loop corner of 3.3 MHz and 44° of cancellation margin at `fast_cold` | Lower R_C and higher Z_T raise the loop gain | C_I from 4.4 pF to 12 pF |
| 15.3 pA/√Hz at typical and 16.0 at `slow_hot` with a lower-gain post-amplifier | Post-amplifier noise referred through a lower gain | Z_T1 raised from 523 Ω to 909 Ω and the post-amplifier's gain kept |
| 3.00 GHz at `slow_hot` with 45.4° at `fast_cold`, both at their limits | The AVCF margin falls as g_m and the crossover rise at `fast_cold` | 40 fF across R_SN and R_SP, then a larger R_FB |

Once both cells were extracted, the bypass and R_FB were trimmed to 28 fF and 160 Ω of silicided poly for margin at the fast, hot crossing (see the note on the TIA margin there).

With the real body-bias loop in place, typical power reached 11.99 mW against the 12 mW limit (`signoff sim signoff/receiver.toml eye --corner typical`, drawn cells extracted). The output buffer was narrowed from 35 to 33 fingers, which gives 11.86 mW, 3.08 GHz at `slow_hot` and 8.71 µA of supply ripple at typical (8.60 µA before), in runs of `ac`, `eye`, `stage_loop`, `ripple` and `noise` at typical and `slow_hot`.

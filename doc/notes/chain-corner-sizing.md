# Gain chain sized for the well-biased corners

The gain chain is sized at each corner with both wells forward-biased where the body-bias loop leaves them: about 0.05 V at `typical`, 0.45 V at `slow_hot`, 0.65 V at `slow_cold` and 0 V at `fast_cold`. Every figure in this note comes from `signoff sim signoff/receiver.toml BENCH --corner CORNER` on the schematic, with `body_bias` replaced for the run by a fixed bias on both wells, each from an ideal source through 1 kΩ with 10 pF to its rail. That stand-in is a test fixture and is not part of the project, so you must repeat these runs once the regulating loop is in place. The fast, hot crossing (ff, 1.32 V, 100 °C) is `--corner fast_cold --at temp=100`. Offset and ripple were run with `--samples 0`.

## Sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| `tia_pair` | MN1, MP1 | 6 µm and 16.5 µm, L = 0.13 µm | A lighter load on `out`, which sets the AVCF margin at `fast_cold` |
| | R_SN, R_SP | `rppd`, 584 Ω | Z_T1 = 762 Ω at typical, and lower noise from the pair and its resistors |
| | G_m2 | 12 µm and 30 µm | Keeps the noise of G_m2 and of R_FB, referred through it, low |
| | R_FB | `rsil` 136 Ω in series with `rhigh` 148 Ω | Holds the forward gain at both slow corners and lowers it at the fast, hot crossing |
| | R_C | `rppd`, 1.25 kΩ | MCAN gives 140 µA with `vcan` at 0.19 V (`slow_hot`) and 0.15 V (`slow_cold`) |
| `postamp` | CH1 transconductor | 8 µm and 20 µm | Lighter load on the TIA output |
| | R_F of CH1, CH2, CH3 | `rsil` and `rhigh` in equal parts, 836, 886 and 319 Ω | The pair rises 22 % at `slow_hot` and 18 % at `slow_cold` |
| `avg_loop` | C_I | 12 pF MIM, 90 µm square | Loop corner of 1.6 MHz at `fast_cold` with the higher Z_T and the lower R_C |

The resistor values below come from single-resistor runs of the kit's models at each corner's resistor corner and temperature. The high-resistance poly rises at the cold corner and falls at the hot fast one, while the silicided poly rises at the hot corner, so a series pair of the two tracks the g_m that the inverters lose at both slow corners.

| Resistor | `typical` | `slow_hot` | `slow_cold` | `fast_cold` | ff, 100 °C |
|---|---|---|---|---|---|
| R_FB (Ω) | 284 | 341 | 333 | 230 | 242 |
| CH1 R_F (Ω) | 836 | 1013 | 979 | 678 | 717 |
| R_SN, R_SP (Ω) | 584 | 639 | 635 | 532 | 534 |

## Feedback products at the corners

The forward gain of the TIA, A_v = G_m2 R_FB - G_m2/G_m3, and each Cherry-Hooper stage's gain, (G_m1/G_m2)(G_m2 R_F - 1), need their G·R product at 3 or more. The table lists the product with the summed g_m of both devices of the inverter from the `.op` of the `ac` deck (run with `--schematic`).

| Product | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| G_m3 R_FB | 4.5 | 4.3 | 4.3 | 6.5 |
| CH1 G_m2 R_F | 5.1 | 4.9 | 4.8 | 7.4 |
| CH2 G_m2 R_F | 5.8 | 5.6 | 5.6 | 8.5 |
| CH3 G_m2 R_F | 3.2 | 3.1 | 3.1 | 4.6 |

## Results

| Row | Limit | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|---|
| Transimpedance (dBΩ) | ≥ 58 | 69.0 | 67.1 | 68.2 | 83.4 |
| Bandwidth (GHz) | ≥ 3 | 3.72 | 3.00 | 3.14 | 6.53 |
| Peaking (dB) | ≤ 1.5 | 0 | 0 | 0 | 0.61 |
| Loop corner (MHz) | ≤ 2 | 0.25 | 0.12 | 0.17 | 1.60 |
| Noise (pA/√Hz) | ≤ 15 | 12.33 | 12.41 | 10.76 | 12.69 |
| Supply ripple (µA) | ≤ 3 | 9.03 | 7.60 | 9.61 | 2.47 |
| Offset, one sample (mV) | ±30 | -0.49 | 0.46 | 0.72 | -1.18 |
| Eye (mV) | ≥ 110 | 460 | 288 | 404 | 951 |
| Power (mW) | ≤ 12 at typical | 11.84 | 8.32 | 7.83 | 28.8 |
| TIA margin (°) | ≥ 45 | 61.5 | 64.0 | 62.6 | 45.3 |
| Stage margin (°) | ≥ 45 | 68.5 | 67.6 | 65.8 | 67.8 |
| Cancellation margin (°) | ≥ 60 | 87.2 | 89.6 | 88.7 | 70.8 |
| Start-up (µs) | ≤ 20 | 4.9 | 9.7 | 7.1 | 2.7 |

At the fast, hot crossing the same runs give 83.5 dBΩ, 6.63 GHz, 0.65 dB of peaking, a loop corner of 1.16 MHz, 42.9° for the AVCF loop and 70.2° for the worst stage. Before this change that crossing peaked by 4.8 dB.

Every row but the supply ripple is met at the four corners with the stand-in bias. Two of them have almost no margin: the `slow_hot` bandwidth (3.004 GHz) and the AVCF margin at `fast_cold` (45.3°). The power at typical stays under the limit but above the 11.3 mW budget.

## Slow-corner bandwidth and the AVCF margin

With the first cut's silicided-poly R_FB the TIA half reached only 2.85 GHz at `slow_cold` (2.44 GHz for the whole receiver), because that resistor rises just 3 % there while G_m3 falls to 0.82 of typical. Replacing part of it with high-resistance poly raised the TIA to 3.6 GHz at both slow corners with the same typical gain.

The `slow_hot` bandwidth and the AVCF margin at `fast_cold` then trade against each other. About 50 sizings of R_S, R_FB, G_m2, MN1/MP1 and the CH1 input all lie close to one line, 45° at `fast_cold` for about 3.0 GHz at `slow_hot`, with about 20° lost for each further GHz. Every resistor of the kit is lowest at `fast_cold`, where g_m is 1.8 times typical, so no choice of resistor type moves that corner alone. The line moved by about 2° only where the TIA's `out` node was unloaded (the narrower MN1, MP1 and CH1 input).

Gate length was tried as well. With L = 0.2 µm throughout, the spread of g_m shrinks (0.82 to 1.61 times typical against 0.79 to 1.79 at 0.13 µm, with the stand-in bias), and the AVCF margin at `fast_cold` rises to 50°. The larger gate capacitance costs more, and the receiver falls to 2.5 GHz at `slow_hot`. A 0.2 µm G_m2 alone gives 61° at `fast_cold` and 2.2 GHz at `slow_hot`. All devices of the chain therefore stay at 0.13 µm.

## Transimpedance at `fast_cold`

The budget caps the `fast_cold` transimpedance near 70 dBΩ. This sizing gives 83.4 dBΩ, so the cap is not met. Every gain of the chain is a g_m·R product, and the 1.8 times higher g_m at `fast_cold` meets resistors that are only 10 to 20 % lower there. Two ways of lowering the post-amplifier's gain were tried, a CH2 transconductor of half the width and a CH2 R_F of 0.55 times the value. Both brought `fast_cold` to 78 dBΩ, but the supply ripple at typical rose from 9.0 µA to 17.0 and 17.2 µA and the noise from 12.3 to 13.0 and 13.2 pA/√Hz, because both are referred to the input through the gain ahead of CH3 and the buffer. The chain therefore keeps its gain, and the `fast_cold` loop corner is set by C_I instead.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| 2.44 GHz at `slow_cold` | `rsil` R_FB rises only 3 % at `slow_cold` | R_FB split between `rsil` and `rhigh` |
| MCAN tops out near 110 µA at both slow corners | 2.5 kΩ R_C drops 0.35 V at 140 µA | R_C halved to 1.25 kΩ. MCAN and R_C now give 7 % of the input noise |
| Loop corner of 3.3 MHz and 44° of cancellation margin at `fast_cold` | Lower R_C and higher Z_T raise the loop gain | C_I from 4.4 pF to 12 pF |
| 15.3 pA/√Hz at typical and 16.0 at `slow_hot` with a lower-gain post-amplifier | Post-amplifier noise referred through a lower gain | Z_T1 raised from 523 Ω to 762 Ω and the post-amplifier's gain kept |

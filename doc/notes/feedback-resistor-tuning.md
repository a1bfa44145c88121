# Tuned feedback resistors

Each feedback resistor of the TIA (R_FB) and of the three Cherry-Hooper stages (R_F), in both halves, is a fixed resistor of two segments with a triode NMOS across the segment at `x`. The shunt's gate is `vtune`, which `body_bias` drives and bypasses to `vdd`. The shunt is off with `vtune` below about 0.9 V and fully on with `vtune` at `vdd`. Every figure here comes from `signoff sim` on the schematic (`--schematic --samples 0`) with `vtune` forced by an ideal source from `vdd` in a scratch copy of `rx_afe`, so that `vtune` carries the supply ripple as its bypass does. That source is a test fixture and is not part of the project. Repeat these runs on the extracted cells and with the shunt loop closed.

## Sizes

| Stage | Segment at `out` | Segment at `x` | Fixed total, typical | Shunt |
|---|---|---|---|---|
| TIA (R_FB) | `rsil` 1 × 11.4 µm, 88 Ω | `rppd` 1 × 0.96 µm, 317 Ω | 404 Ω | 24 µm, 12 fingers |
| CH1 | `rsil` 0.5 × 11 µm, 166 Ω | `rppd` 0.5 × 1.32 µm, 810 Ω | 976 Ω | 30 µm, 15 fingers |
| CH2 | `rsil` 0.5 × 11.8 µm, 177 Ω | `rppd` 0.5 × 1.42 µm, 861 Ω | 1038 Ω | 30 µm, 15 fingers |
| CH3 | `rsil` 1 × 10.3 µm, 80 Ω | `rppd` 1 × 0.84 µm, 286 Ω | 365 Ω | 30 µm, 15 fingers |

Every shunt is `sg13_lv_nmos` at L = 0.13 µm with its body on `vbn`. The fixed totals are about 1.15 times the untuned resistors at typical. The `rppd` segment moves only about 10 % with the resistor corner, so R_FB reaches 1.26 and 1.29 times its untuned value at the slow crossings with low R, where the gain was short, and 1.04 and 1.09 times at `slow_cold` and `slow_hot`, where the shunt trims the rest. The unshunted `rsil` segment at `out` carries the loop-break point of `tia_loop` and `stage_loop`.

The shunt's body is the chain's p-well, not the substrate. With the body at `vss` and the source near 0.56 V, the body effect holds the threshold so high that the shunt barely conducts at 1.08 V (a 10 µm shunt with its body at `vss` lowered a 2 kΩ segment by 9 % at `slow_cold` with `vtune` at `vdd`, against 42 % with its body on `vbn`). On `vbn`, which the well loop forward-biases at the slow corners and holds at `vss` at the fast ones, the shunt trims the slow corners and is unchanged at the fast ones.

The post-amplifier's shunts carry most of the tuning. The TIA's Z_T1 is set by its feedback pair, and R_FB moves mainly its bandwidth and AVCF margin. The TIA's 24 µm sets the lower end of the `fast_cold` window through the AVCF margin (16 µm gave 49.9° at 1.24 V, 24 µm gives 51.2° at 1.22 V). The post-amplifier's 30 µm brings the fast crossings with high R down to 67 to 71 dBΩ at full drive, against 77 and 80 dBΩ with 18 µm. A 12 µm shunt in CH3 raised the `slow_hot` bandwidth by 0.05 GHz but left `fast_wcs_hot` at 74.3 dBΩ with full drive, outside the spread.

## Windows of vtune

A window is the range of `vtune` in which Z_T at 100 MHz is 61 dBΩ or more, the bandwidth 3.3 GHz or more, peaking 1 dB or less, the TIA margin 50° or more, the stage margins 55° or more, the PRBS7 eye 150 mV or more, and at the signed corners the supply ripple at or below the figure of the untuned chain (8.71, 8.32, 8.33 and 2.81 µA). `slow_bcs_hot` reaches at most 62.2 dBΩ, with the shunt off, so every other corner must stay at or below 74.2 dBΩ to hold the spread within 12 dB. R_FB is the TIA's effective resistance at the middle of the window, against 353 Ω for the untuned R_FB at typical.

| Corner | Window (V) | Within the spread (V) | Middle (V) | Z_T at middle (dBΩ) | Bandwidth at middle (GHz) | TIA margin at middle (deg) | R_FB at middle (Ω) | Limits at the edges |
|---|---|---|---|---|---|---|---|---|
| `typical` | 1.00 to 1.15 | same | 1.08 | 69.6 | 4.40 | 53.2 | 388 (1.10) | TIA margin 50.4° at 1.00, eye 159 mV at 1.15 |
| `slow_hot` | 0 to 0.98 | same | 0.92 | 68.0 | 3.36 | 57.3 | 455 (1.29) | bandwidth 3.31 GHz with the shunt off, eye 141 mV at 1.00 |
| `slow_cold` | 0 to 1.04 | same | 0.97 | 70.5 | 3.63 | 55.9 | 427 (1.21) | eye 148 mV at 1.05 |
| `fast_cold` | 1.22 to 1.248 | same | 1.235 | 72.5 | 6.88 | 54.9 | 261 (0.74) | peaking 0.91 dB and TIA margin 51.2° at 1.22, ripple 2.82 µA at 1.25 |
| `slow_bcs_cold` | 0 to 0.97 | same | 0.90 | 64.6 | 3.59 | 59.7 | 362 (1.03) | eye 179 mV at 0.95, 132 mV at 1.00 |
| `slow_bcs_hot` | 0 to 0.87 | same | 0.80 | 62.2 | 3.38 | 61.4 | 384 (1.09) | eye 197 mV with the shunt off, 138 mV at 0.90 |
| `fast_wcs_cold` | 1.24 to 1.32 | 1.27 to 1.32 | 1.295 | 70.7 | 4.71 | 66.5 | 238 (0.67) | peaking 1.00 dB at 1.24, Z_T 74.2 dBΩ near 1.27 |
| `fast_wcs_hot` | 1.245 to 1.32 | 1.285 to 1.32 | 1.30 | 73.0 | 4.71 | 65.5 | 246 (0.70) | peaking 1.04 dB at 1.24, Z_T 74.8 dBΩ at 1.28 |

The edges come from grids of 0.05 V (slow corners and typical) and 0.02 V (fast corners) and are interpolated between grid points. The middles were run on their own. The TIA margins at the two slow crossings' middles are those of the nearest grid point. The stage margins are 60.5° or more at every grid point inside a window. Z_T at the middles spans 62.2 to 73.0 dBΩ, 10.8 dB.

At full drive R_FB is 191 Ω at `fast_cold`, 219 Ω at `fast_wcs_cold` and 236 Ω at `fast_wcs_hot` (0.54 to 0.67 times 353 Ω, and 0.52 times the untuned R_FB of `fast_wcs_cold`). The slow corners sit at the high end of their range, where the shunt is nearly off, and the fast ones at the top of `vtune`, so the loop must be able to drive `vtune` to within about 20 mV of `vdd`. The windows at `fast_cold` and `slow_hot` are narrow: at `fast_cold` the AVCF margin and the peaking set the lower end and the ripple the upper, and at `slow_hot` the bandwidth on the schematic is 3.31 to 3.39 GHz across the window. Extraction lowered the untuned chain's `slow_hot` bandwidth by about 0.08 GHz, so that corner is expected to fall just short of 3.3 GHz extracted.

The eye stays wide at the fast corners, where the shunts are most on and the swing across them is largest: 532 mV at `fast_cold` (1.24 V) and 616 mV at `fast_wcs_cold` (1.28 V).

## Supply ripple

`vtune` follows `vdd` through its bypass, so a rising supply turns the shunts further on and lowers each stage's gain while the supply's own effect on g_m raises it. The `ripple` bench shows that the two cancel in large part:

| Corner, `vtune` | `vtune` follows `vdd` (µA) | `vtune` held to `vss` (µA) | Untuned chain (µA) |
|---|---|---|---|
| `typical`, 1.10 V | 4.47 | 8.25 | 8.71 |
| `fast_cold`, 1.28 V | 4.93 | 16.35 | 2.81 |

At typical the figure is 4.12 to 4.47 µA over 1.00 to 1.10 V and 7.36 µA at 1.15 V, and with the divider of the interim shunt drive (`vtune` at 0.96 V) it is 4.40 µA. At `slow_hot` and `slow_cold` it is 4.57 and 4.36 µA at 0.95 V. At `fast_cold` it rises from 2.16 µA at 1.22 V to 2.82, 3.47 and 7.81 µA at 1.25, 1.26 and 1.32 V, because the lower gain refers the later stages' share to the input with less gain ahead of it.

`ripple_nodes` at typical gives the peak-to-peak difference between the two halves at each stage output (both 10 mV tones), with `vtune` forced to 1.08 V and with the interim divider (0.96 V, shunts nearly off):

| Step from the mean | TIA (mV) | CH1 (mV) | CH2 (mV) | CH3 (mV) | Buffer (mV) |
|---|---|---|---|---|---|
| none, 1.08 V / 0.96 V | 0.7 / 0.7 | 1.6 / 1.9 | 4.7 / 7.4 | 1.2 / 2.0 | 2.5 / 4.1 |
| -15 µA | 0.1 / 0.1 | 2.7 / 5.3 | 15.6 / 40.3 | 7.7 / 17.1 | 23.4 / 46.0 |
| -30 µA | 0.9 / 0.9 | 5.1 / 9.5 | 34.4 / 76.9 | 13.6 / 31.4 | 43.0 / 86.6 |
| -100 µA | 5.1 / 5.2 | 15.4 / 28.3 | 32.1 / 50.3 | 11.9 / 22.2 | 48.2 / 82.2 |
| +100 µA | 6.1 / 6.5 | 3.4 / 9.8 | 8.0 / 10.0 | 10.0 / 7.0 | 38.5 / 30.2 |

CH2 still carries the largest share at the small steps and the buffer at the bit levels. Turning the shunts on at typical halves the shares of CH1, CH2 and CH3 at the low bit level.

## Start-up

`startup` on the schematic settles in 3.9 µs at `fast_wcs_cold` and 4.0 µs at `fast_wcs_hot` with `vtune` forced to 1.295 V. With the interim divider of `body_bias` (`vtune` at 0.8 times `vdd`) it settles in 4.7 µs at typical and 9.2 µs at `slow_cold`, but takes 24.0 µs at `fast_wcs_cold`, where that drive leaves the shunts nearly off. The fast crossings need the shunt loop.

## Later change

For bandwidth at the slow, hot corners, the shunts of CH1 and CH2 are now 20 µm (10 fingers) and R_FB's p+ part is 1 × 1.06 µm (342 Ω, 430 Ω in all at typical with the shunt off). The windows above were not run again. The note on the bandwidth margin at the slow, hot corners gives the figures of that design at every corner and crossing.

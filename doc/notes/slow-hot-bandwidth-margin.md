# Bandwidth margin at the slow, hot corners

At `slow_hot` and at the slow, low-R, hot crossing (`slow_bcs_hot`) both wells sit at their junction limit, so the chain's bandwidth is set by g_m against the node capacitance, and the shunts' rest hardly moves it. The landed chain gave 2.97 to 3.03 GHz there against the specification's 3 GHz. The design target is 3.3 GHz, with Z_T of 61 dBΩ or more at `slow_bcs_hot`, the corner with the least gain.

## Stage probe

The `stage_bandwidth` bench has no row. It runs `.ac` on the mean photocurrent and writes the differential output of the TIA, of each Cherry-Hooper stage and of the buffer, and `measure/stage_bandwidth.py` divides each by the output of the stage before it. Each stage's figures are therefore its own, with its real load. You run it as

```
signoff sim signoff/receiver.toml stage_bandwidth --corner slow_hot --samples 0
signoff sim signoff/crossed.toml stage_bandwidth --corner slow_bcs_hot --samples 0
```

| Figure | Meaning |
|---|---|
| `gain_tia` | TIA transimpedance at 100 MHz (dBΩ) |
| `gain_ch1`, `gain_ch2`, `gain_ch3`, `gain_buffer` | the stage's own voltage gain at 100 MHz (dB) |
| `bw_tia` to `bw_buffer` | the stage's own -3 dB point above 100 MHz (GHz) |
| `zt_100m`, `bw` | the whole receiver, as in the `ac` bench |

## Where the drawn post-amplifier loses bandwidth

The drawn post-amplifier cost CH1 and CH2 12 and 15 % of their own bandwidth at `slow_hot`. To find the cause, copies of the `stage_bandwidth` run of the landed design at `slow_hot` (extracted, `run.sp` rerun with ngspice in a scratch folder) had groups of the extracted wiring capacitors removed:

| Extracted wiring removed | CH1 (GHz) | CH2 (GHz) | Whole (GHz) |
|---|---|---|---|
| none | 3.74 | 4.37 | 3.02 |
| all of `postamp` | 4.46 | 5.32 | 3.38 |
| on the three `x` nodes of each half | 4.22 | 5.03 | 3.35 |
| on the three outputs of each half | 4.03 | 4.69 | 3.14 |
| between each `x` and its `xf` only | 3.87 | 4.58 | 3.14 |
| every shunt device instead (no wiring removed) | 4.25 | 4.73 | 3.15 |
| on `pd` and `ref` of `tia_pair` | 3.74 | 4.37 | 3.12 |

The `x` node of each stage costs most, and a third of that is the 3.75 fF between `x` and `xf` inside each 30 µm shunt. The shunt's drain and source strips interleave along its fingers, which gives about 0.125 fF of coupling for each µm of shunt width (3.1 fF in the TIA's 24 µm shunt). That capacitance lies across the p+ poly segment of R_F, and the shunt's drain junction and overlap load `x` as well. The schematic shows neither the strips nor their coupling.

## Changes

| Block | Device | Landed | Now | Effect |
|---|---|---|---|---|
| `postamp` | shunts of CH1 and CH2 | 30 µm, 15 fingers | 20 µm, 10 fingers | +0.07 to 0.10 GHz at both slow, hot corners, with either rest of the shunts, Z_T unchanged there |
| `tia_pair` | p+ poly part of R_FB | 1 × 0.96 µm, 317 Ω | 1 × 1.06 µm, 342 Ω | about +0.15 GHz, AVCF margin at `slow_cold` from 53.7° to 48.9° |
| `outbuf` | R_F | 206 Ω (`rppd` 1 × 0.53 µm) | 263 Ω (1 × 0.75 µm) | about 2.3 dB more Z_T at every corner, buffer's own bandwidth 5.2 GHz at `slow_hot` |
| `outbuf` | inverter | 33 fingers | 31 fingers | -0.13 mW during 1010 at typical |
| `postamp` | CH3 feedback inverter | 20 and 50 µm | 18 and 45 µm | -0.16 mW during 1010 at typical, CH3 above 7 GHz at `slow_hot` |

CH3's shunt keeps 30 µm, because CH3's own bandwidth has room. `circuit/rx_afe.sp` carries the new sizes of the drawn boxes: the shunt boxes of CH1 and CH2 are 9.85 × 5.4 µm, the post-amplifier's box is 101.2 × 8.49 µm, and `xpnp` follows the narrower PMOS devices and the post-amplifier's n-well (97.16 × 6.4 µm).

The higher R_FB raises the TIA's forward gain where the shunt is off, so the AVCF crossover rises at the slow corners and the TIA's response lifts near the band edge, where CH1 and CH2 roll off. The shunt takes that gain out again at the fast corners, whose AVCF margins hardly move. The narrower shunts let more of the post-amplifier's gain through at typical, and the wider response raised the supply power during the `offset` bench's 1010 pattern (see the note on the power over mismatch). The narrower buffer and CH3 feedback inverter pay for it.

## Results

Each stage's own bandwidth, from `signoff sim signoff/receiver.toml stage_bandwidth --corner CORNER --samples 0` (`signoff/crossed.toml` for the crossings), `tia_pair` and `postamp` extracted. "Shunts off" is a scratch copy of the project in which `xmlim` of `circuit/body_bias.sp` is 0.85 µm, which rests every shunt off at the slow corners.

| Corner | TIA (GHz) | CH1 (GHz) | CH2 (GHz) | CH3 (GHz) | Buffer (GHz) | Whole (GHz) | Z_T (dBΩ) |
|---|---|---|---|---|---|---|---|
| `slow_hot`, landed design | 4.13 | 3.74 | 4.37 | 6.46 | 6.63 | 3.02 | 66.6 |
| `slow_hot` | 4.29 | 3.96 | 4.60 | 7.40 | 5.25 | 3.26 | 68.8 |
| `slow_hot`, shunts off, landed design | 4.17 | 3.63 | 4.12 | 6.43 | 6.63 | 2.97 | 67.8 |
| `slow_hot`, shunts off | 4.32 | 3.89 | 4.41 | 7.38 | 5.25 | 3.24 | 69.6 |
| `slow_bcs_hot`, landed design | 3.92 | 4.07 | 4.70 | 7.48 | 7.84 | 2.99 | 58.6 |
| `slow_bcs_hot` | 4.16 | 4.34 | 5.01 | 8.45 | 6.14 | 3.25 | 60.6 |
| `slow_bcs_hot`, shunts off, landed design | 3.96 | 3.98 | 4.52 | 7.44 | 7.84 | 2.97 | 59.7 |
| `slow_bcs_hot`, shunts off | 4.20 | 4.27 | 4.87 | 8.42 | 6.14 | 3.25 | 61.4 |
| `typical`, landed design | 5.11 | 5.31 | 6.61 | 8.04 | 7.35 | 4.00 | 64.7 |
| `typical` | 5.29 | 5.42 | 6.79 | 8.99 | 6.01 | 4.18 | 68.0 |
| `fast_cold`, landed design | 7.88 | 10.40 | 12.56 | 13.39 | 8.51 | 5.79 | 66.6 |
| `fast_cold` | 8.11 | 10.28 | 12.67 | 13.95 | 7.26 | 5.92 | 71.6 |

The stage gains at `slow_hot` are 60.9 dBΩ, 6.4, 10.0, -14.3 and 5.8 dB from the TIA to the buffer. CH3 loses about 14 dB into the buffer's low input impedance, so the buffer's feedback resistor buys transimpedance at a small cost in bandwidth, while a lower R_F in CH1 and CH2 buys little bandwidth for much gain (see the attempts).

The receiver's rows on this design, from `signoff sim signoff/receiver.toml ac tia_loop stage_loop cancel_loop noise startup --corner typical,slow_hot,slow_cold,fast_cold --samples 0` and `signoff sim signoff/crossed.toml ac tia_loop stage_loop cancel_loop startup --samples 0`, extracted:

| Row | Limit | `typical` | `slow_hot` | `slow_cold` | `fast_cold` | `slow_bcs_cold` | `slow_bcs_hot` | `fast_wcs_cold` | `fast_wcs_hot` |
|---|---|---|---|---|---|---|---|---|---|
| Z_T at 100 MHz (dBΩ) | ≥ 58 | 68.0 | 68.8 | 72.7 | 71.6 | 65.1 | 60.6 | 77.1 | 78.9 |
| Bandwidth (GHz) | ≥ 3 | 4.18 | 3.26 | 3.55 | 5.92 | 3.61 | 3.25 | 5.02 | 4.98 |
| Peaking (dB) | ≤ 1.5 | 0.38 | 0.44 | 0.56 | 0.67 | 0.43 | 0.22 | 0.85 | 1.05 |
| Loop corner (MHz) | ≤ 2 | 0.22 | 0.14 | 0.28 | 0.49 | 0.19 | 0.09 | 0.58 | 0.52 |
| TIA margin (°) | ≥ 45 | 53.5 | 52.3 | 48.9 | 60.5 | 54.6 | 58.4 | 62.1 | 60.8 |
| Stage margin (°) | ≥ 45 | 65.4 | 65.8 | 64.1 | 64.8 | 65.0 | 66.8 | 64.0 | 65.5 |
| Cancellation margin (°) | ≥ 60 | 87.5 | 89.0 | 86.9 | 85.0 | 88.5 | 90.7 | 83.3 | 80.3 |
| Start-up (µs) | ≤ 20 | 5.7 | 10.6 | 9.5 | 3.4 | 8.8 | 11.7 | 4.8 | 4.8 |
| Noise (pA/√Hz) | ≤ 15 | 12.5 | 11.9 | | | | | | |

The bias loops' worse margin (`signoff sim signoff/receiver.toml bias_loop --corner typical,slow_hot,slow_cold,fast_cold --samples 0`) is 98.9°, 108.5°, 101.9° and 68.1° at the four signed corners. `stage_loop` reports 180° for CH3 and the buffer, as in the landed design, because neither loop reaches unity gain. Over 30 mismatch samples at typical (`signoff sim signoff/receiver.toml offset --corner typical`), the power is 11.62 mW at 3σ against 12 mW (11.89 mW in the landed design), and the offset -6.0 to 4.6 mV. The PRBS7 eye (`signoff sim signoff/receiver.toml eye --corner typical,slow_hot --samples 0` and `signoff sim signoff/crossed.toml eye --corner slow_bcs_hot --samples 0`) is 264 mV at typical, 238 mV at `slow_hot` and 131 mV at `slow_bcs_hot` (97 mV in the landed design, against 110 mV), and the typical power during PRBS7 is 10.46 mW.

`signoff run signoff/crossed.toml` on this design met every row but the bias loops' margin, which has no figure at `slow_bcs_hot` as before (SIGNOFF OPEN). Its eyes are 220, 131, 753 and 780 mV at `slow_bcs_cold`, `slow_bcs_hot`, `fast_wcs_cold` and `fast_wcs_hot`, so the eye at `slow_bcs_hot` now meets its 110 mV as well as the bandwidth its 3 GHz.

With the shunts off (the scratch copy above), `ac` and `tia_loop` give 3.24 GHz, 0.44 dB of peaking and 51.3° at `slow_hot`, 3.53 GHz, 0.53 dB and 48.6° at `slow_cold`, 3.25 GHz, 61.4 dBΩ, 0.24 dB and 57.5° at `slow_bcs_hot`, and 3.61 GHz, 0.43 dB and 54.3° at `slow_bcs_cold`. The eye is then 287 mV at `slow_hot` and 186 mV at `slow_bcs_hot`.

The supply ripple (`signoff sim signoff/receiver.toml ripple --corner typical,slow_hot,slow_cold,fast_cold --samples 0`) is 5.43 µA at typical, 5.13 µA at `slow_hot`, 4.89 µA at `slow_cold` and 3.91 µA at `fast_cold`, against 6.34, 5.52, 5.14 and 5.94 µA in the landed design, because the wider CH1 and CH2 and the buffer's gain refer the later stages' shares through more gain. `fast_cold` stays above the 2.81 µA of the chain before the tuned resistors, and three records of attempts there (a narrower CH3 shunt, a narrower TIA shunt, more buffer gain) gave 3.82 to 3.98 µA.

Against the design targets, the bandwidth reaches 3.24 to 3.26 GHz at the slow, hot corners (3.3 GHz), Z_T at `slow_bcs_hot` is 60.6 dBΩ with the landed rest and 61.4 dBΩ with the shunts off (61 dBΩ), the TIA margin falls to 48.9° at `slow_cold` (50°), and the peaking reaches 1.05 dB at `fast_wcs_hot` (1 dB). The spread of Z_T grows to 18.3 dB (60.6 to 78.9 dBΩ), because the narrower shunts and the buffer's gain raise the fast crossings.

## Attempts

Each attempt ran `stage_bandwidth` at both slow, hot corners, with the landed rest and with the shunts off, on freshly drawn and extracted cells, and the `tia_loop` and `ac` runs named.

| Attempt | Change from the design above | Result |
|---|---|---|
| 1 | R_F of CH1 and CH2 at 0.8 times (8.8 and 1.04 µm, 9.4 and 1.12 µm), with the landed shunts, R_FB and CH3, and the buffer's R_F at 0.8 µm | 3.08 and 3.01 GHz with the landed rest, 0.10 and 0.06 GHz more than the buffer's R_F alone gave, for 4.2 dB less Z_T (58.2 dBΩ at `slow_bcs_hot`) |
| 2 | p+ part of R_FB at 1.25 µm | 3.50 to 3.56 GHz, but AVCF margin 40.3° at `slow_cold` and 44.4° at `slow_hot`, and 1.43 dB of peaking at `slow_cold` (`signoff sim signoff/receiver.toml ac tia_loop --corner typical,slow_hot,slow_cold,fast_cold --samples 0`) |
| 3 | p+ part of R_FB at 1.10 µm | 3.30 to 3.32 GHz (3.30 with the shunts off at `slow_hot`), AVCF margin 47.1° at `slow_cold` |
| 4 | C_SN and C_SP at 4.8 µm squares (about 35 fF) | AVCF margin at `slow_cold` +1.0°, bandwidth -0.03 GHz |
| 5 | CH1's shunt at 16 µm | +0.02 GHz, +0.06 mW during 1010 at typical |
| 6 | buffer at 33 fingers with R_F of 237 Ω, CH3's feedback inverter at 20 µm | 3.22 to 3.25 GHz, but the power over mismatch missed its limit (note on the power over mismatch) |
| 7 | gate line of each post-amplifier column and of G_m2 kept 1.6 µm from its drain line | no change, because those gate lines already lie at the far end of their columns |

Attempt 3 reaches 3.3 GHz. The design keeps 1.06 µm, which leaves the AVCF margin 3.9° above its limit at `slow_cold` where 1.10 µm leaves 2.1°.

## Final design

The design that landed carries the bias block's new shunt rest as well: `slow_hot` regulates with its shunts on, and `slow_cold` and the slow, low-R crossings rest with every shunt off (note on the rest of the shunt loop at the slow corners, and note on the shunt rest at `slow_cold`). Each stage's own figures on that design, from `signoff sim signoff/receiver.toml offset stage_bandwidth --corner typical,slow_hot,slow_cold,fast_cold --samples 0` and `signoff sim signoff/crossed.toml stage_bandwidth --corner slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot --samples 0`, `tia_pair` and `postamp` extracted, the other cells schematic:

| Corner | TIA (dBΩ, GHz) | CH1 (dB, GHz) | CH2 (dB, GHz) | CH3 (dB, GHz) | Buffer (dB, GHz) | Whole (dBΩ, GHz) |
|---|---|---|---|---|---|---|
| `typical` | 59.3, 5.32 | 5.8, 5.37 | 8.7, 6.73 | -13.0, 8.93 | 7.7, 6.01 | 68.4, 4.20 |
| `slow_hot` | 60.8, 4.25 | 5.5, 4.27 | 8.8, 5.13 | -14.4, 7.62 | 6.0, 5.24 | 66.7, 3.32 |
| `slow_cold` | 60.6, 4.77 | 7.5, 4.12 | 11.3, 4.65 | -13.4, 8.06 | 7.3, 5.00 | 73.3, 3.54 |
| `fast_cold` | 56.8, 8.35 | 5.3, 10.10 | 8.5, 12.55 | -10.0, 13.49 | 12.3, 7.26 | 72.9, 6.18 |
| `slow_bcs_cold` | 59.5, 4.73 | 5.9, 4.54 | 9.7, 5.17 | -15.5, 9.11 | 6.0, 5.78 | 65.7, 3.63 |
| `slow_bcs_hot` | 59.7, 4.51 | 5.6, 4.39 | 9.4, 4.99 | -15.7, 8.54 | 5.0, 6.09 | 64.0, 3.46 |
| `fast_wcs_cold` | 57.9, 7.77 | 5.3, 10.11 | 8.8, 12.44 | -9.2, 12.87 | 13.3, 6.50 | 76.2, 4.83 |
| `fast_wcs_hot` | 57.9, 8.31 | 6.3, 9.80 | 9.9, 11.84 | -7.7, 11.47 | 12.8, 6.99 | 79.3, 5.07 |

The TIA and CH1 still set the bandwidth at the slow corners, now with 4.1 to 4.8 GHz each, and the whole receiver keeps 3.32 GHz or more at every slow corner and crossing.


# Noise shares of the gain chain

The specification's figure integrates the differential output noise from 10 MHz to 4.5 GHz and divides it by the 100 MHz transimpedance and by √(3 GHz). The chain sized for the well-biased corners gives 12.33 pA/√Hz at typical and 12.41 pA/√Hz at `slow_hot`, against 14.13 and 16.09 pA/√Hz for the first cut under the same bias.

Every figure here is from a copy of the `noise` deck that also prints ngspice's per-device summary (`print all` in the `noise2` plot), run as `signoff sim signoff/receiver.toml noise --corner CORNER` on the schematic with both wells held at a fixed forward bias by a stand-in for the body-bias loop (0.05 V at typical, 0.45 V at `slow_hot`). The shares are fractions of the integrated output noise power, summed over each device's own total and over both halves. A share's pA/√Hz is the specification's figure times the square root of that fraction.

## By block

| Block | Typical (%) | `slow_hot` (%) |
|---|---|---|
| `tia_pair` (both halves, MCAN and R_C) | 73.1 | 70.0 |
| `postamp` CH1 | 21.3 | 22.5 |
| `postamp` CH2 | 2.6 | 3.0 |
| `postamp` CH3 | 1.4 | 1.9 |
| `outbuf` | 1.4 | 2.7 |
| `avg_loop`, photodiode and the rest | under 0.3 | under 0.3 |

## Largest terms

| Term (both halves) | Typical (%) | Typical (pA/√Hz) | `slow_hot` (%) | `slow_hot` (pA/√Hz) |
|---|---|---|---|---|
| CH1 (all four devices and R_F) | 21.3 | 5.69 | 22.5 | 5.88 |
| MP1 | 12.9 | 4.43 | 11.6 | 4.22 |
| R_SP | 8.8 | 3.66 | 7.3 | 3.35 |
| MN1 | 7.9 | 3.47 | 6.9 | 3.27 |
| R_SN | 7.5 | 3.38 | 6.6 | 3.18 |
| MP2 (G_m2) | 7.2 | 3.31 | 7.2 | 3.33 |
| R_FB, high-resistance part | 6.0 | 3.02 | 5.5 | 2.91 |
| R_FB, silicided part | 5.5 | 2.89 | 6.8 | 3.23 |
| MN2 (G_m2) | 4.2 | 2.53 | 4.4 | 2.60 |
| MP3 (G_m3) | 3.9 | 2.45 | 4.4 | 2.61 |
| MCAN | 3.6 | 2.35 | 3.5 | 2.33 |
| R_C | 3.4 | 2.28 | 3.2 | 2.20 |
| MN3 (G_m3) | 2.2 | 1.84 | 2.6 | 1.99 |

In the first cut at typical, under the same bias, R_FB gave 5.59 pA/√Hz, MP1 4.96, R_SP 4.51, R_SN 4.20, MN1 3.90 and CH1 6.38. The higher Z_T1 (762 Ω against 523 Ω) lowers every term of the pair and its resistors and the share of CH1, which is referred through Z_T1. R_FB's share fell from 15.6 % to 11.5 % with its larger value and the wider G_m2. MCAN and R_C rose from 3.2 % to 7.0 % when R_C was halved for range.

Note that the figure rises with bandwidth at a fixed input density. A sizing with R_S of 584 Ω, the first cut's MN1 and MP1 and a larger R_FB reached 3.4 GHz at `slow_hot` and gave 15.1 pA/√Hz there, so a faster chain must lower the density further.

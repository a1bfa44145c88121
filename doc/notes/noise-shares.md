# Noise shares of the gain chain

The specification's figure integrates the differential output noise from 10 MHz to 4.5 GHz and divides it by the 100 MHz transimpedance and by √(3 GHz). The chain sized for the well-biased corners gives 11.40 pA/√Hz at typical and 11.70 pA/√Hz at `slow_hot`, against 14.13 and 16.09 pA/√Hz for the first cut under the same bias.

Every figure here is from a copy of the `noise` deck that also prints ngspice's per-device summary (`print all` in the `noise2` plot), run as `signoff sim signoff/receiver.toml noise --corner CORNER` on the schematic with both wells held at a fixed forward bias by a stand-in for the body-bias loop (0.05 V at typical, 0.45 V at `slow_hot`). The shares are fractions of the integrated output noise power, summed over each device's own total and over both halves. A share's pA/√Hz is the specification's figure times the square root of that fraction.

## By block

| Block | Typical (%) | `slow_hot` (%) |
|---|---|---|
| `tia_pair` (both halves, MCAN and R_C) | 73.2 | 71.0 |
| `postamp` CH1 | 21.0 | 21.3 |
| `postamp` CH2 | 2.7 | 3.1 |
| `postamp` CH3 | 1.5 | 1.9 |
| `outbuf` | 1.4 | 2.7 |
| `avg_loop`, photodiode and the rest | under 0.3 | under 0.3 |

## Largest terms

| Term (both halves) | Typical (%) | Typical (pA/√Hz) | `slow_hot` (%) | `slow_hot` (pA/√Hz) |
|---|---|---|---|---|
| CH1 (all four devices and R_F) | 21.0 | 5.22 | 21.3 | 5.40 |
| MP1 | 14.3 | 4.31 | 12.8 | 4.19 |
| MN1 | 8.5 | 3.33 | 7.6 | 3.22 |
| MP2 (G_m2) | 8.4 | 3.30 | 8.8 | 3.48 |
| R_SP | 8.0 | 3.23 | 6.5 | 2.99 |
| R_SN | 6.9 | 3.00 | 5.9 | 2.85 |
| R_FB, high-resistance part | 4.9 | 2.53 | 4.7 | 2.54 |
| MN2 (G_m2) | 4.8 | 2.50 | 5.3 | 2.68 |
| R_FB, silicided part | 4.3 | 2.37 | 5.6 | 2.77 |
| MCAN | 4.2 | 2.33 | 4.0 | 2.35 |
| R_C | 3.9 | 2.25 | 3.6 | 2.22 |
| MP3 (G_m3) | 3.2 | 2.04 | 3.9 | 2.30 |
| MN3 (G_m3) | 1.8 | 1.54 | 2.3 | 1.76 |

In the first cut at typical, under the same bias, R_FB gave 5.59 pA/√Hz, MP1 4.96, R_SP 4.51, R_SN 4.20, MN1 3.90 and CH1 6.38. The higher Z_T1 (909 Ω against 523 Ω) lowers every term of the pair and its resistors and the share of CH1, which is referred through Z_T1. R_FB's share fell from 15.6 % to 9.2 % with its larger value and the wider G_m2. MCAN and R_C rose from 3.2 % to 8.1 % when R_C was halved for range.

Note that the figure rises with bandwidth at a fixed input density. A sizing with R_S of 584 Ω, the first cut's MN1 and MP1 and a larger R_FB reached 3.4 GHz at `slow_hot` and gave 15.1 pA/√Hz there, so a faster chain must lower the density further.

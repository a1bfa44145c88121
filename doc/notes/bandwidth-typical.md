# Bandwidth at typical

The whole receiver reaches 2.76 GHz at typical, against the specification's 3 GHz. The TIA half alone gives 3.07 GHz, and it sets the chain's bandwidth, because its input node carries 92 fF (photodiode, bump, MCAN and the feedback pair) and an inverter at its own threshold reaches only about 10.9 GHz of g_m/2πC_in.

## Attempts

| Attempt | Change | Bandwidth | Noise | Run |
|---|---|---|---|---|
| 1 | First cut | 2.79 GHz | 14.98 pA/√Hz | `signoff sim` of `ac` and `noise` at typical |
| 2 | Feedback resistors of the post-amplifier swept (six combinations, CH1 840 to 990 Ω, CH2 690 to 890 Ω, CH3 330 to 480 Ω) | 2.56 to 2.79 GHz | 13.7 to 15.0 pA/√Hz | the same benches, one scratch copy per combination |

More post-amplifier gain lowers the noise figure but does not widen the chain, which confirms that the TIA sets the bandwidth. Attempt 2 kept CH2 at 890 Ω, which gives 67.2 dBΩ, 2.76 GHz and 14.6 pA/√Hz, so the noise row has some margin for a wider TIA.

## Fix

None yet. A wider TIA trades noise for bandwidth (about 4.7 GHz at 10 pA/√Hz per half in the TIA sizing runs), within a narrow window of R_FB that keeps the inner G_m3 loop's sign at the slow corners and the AVCF margin at `fast_cold`.

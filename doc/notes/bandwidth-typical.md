# Bandwidth at typical

The first cut of the whole receiver reached 2.76 GHz at typical, against the specification's 3 GHz. The TIA half alone gives 3.07 GHz, and it sets the chain's bandwidth, because its input node carries 92 fF (photodiode, bump, MCAN and the feedback pair) and an inverter at its own threshold reaches only about 15.1 GHz of g_m/2πC_in with its output held (device study).

## Attempts

| Attempt | Change | Bandwidth | Noise | Run |
|---|---|---|---|---|
| 1 | First cut | 2.79 GHz | 14.98 pA/√Hz | `signoff sim` of `ac` and `noise` at typical |
| 2 | Feedback resistors of the post-amplifier swept (six combinations, CH1 840 to 990 Ω, CH2 690 to 890 Ω, CH3 330 to 480 Ω) | 2.56 to 2.79 GHz | 13.7 to 15.0 pA/√Hz | the same benches, one scratch copy per combination |

| 3 | TIA feedback resistor in silicided poly (235 Ω), G_m2 at 10 µm and G_m3 at 30 µm of nMOS | 3.34 GHz | 13.99 pA/√Hz | sign-off run and `make typical` |

More post-amplifier gain lowers the noise figure but does not widen the chain, which confirms that the TIA sets the bandwidth. Attempt 2 kept CH2 at 890 Ω, which gives 67.2 dBΩ, 2.76 GHz and 14.6 pA/√Hz, so the noise row has some margin for a wider TIA.

## Fix

With an `rppd` feedback resistor, every sizing that was run traded about 17° of AVCF margin at `fast_cold` for each GHz of typical bandwidth. Silicided poly falls more than `rppd` from typical to `fast_cold`, which offsets part of the g_m rise, so attempt 3 meets 3 GHz at typical with 47.1° at `fast_cold`. The bandwidth at `slow_hot` (1.35 GHz) waits for the well-bias loop.

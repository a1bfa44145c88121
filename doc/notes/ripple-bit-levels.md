# Supply ripple at the bit levels

The pseudo-differential chain rejects supply ripple well on the mean photocurrent, where both halves sit at their own thresholds (0.21 µA referred to the input at typical). Within a bit the signal half sits at 20 µA or 220 µA while the replica stays balanced, and the ripple that reaches the differential output then grows about 40 times. The specification's limit is 3 µA, and the row is the worst of the `.ac` on the mean and the two bit levels (`measure/ripple.py`, unchanged).

## Failure

With the chain sized for the well-biased corners (see the note on that sizing), the `ripple` bench gives 8.68 µA at typical, 7.48 µA at `slow_hot`, 9.40 µA at `slow_cold` and 2.59 µA at `fast_cold`. Each figure is from `signoff sim signoff/receiver.toml ripple --corner CORNER --samples 0` on the schematic, with both wells held at a fixed forward bias by a stand-in for the body-bias loop (0.05, 0.45, 0.65 and 0 V). The worst is always the low level (20 µA). Over the 20 mismatch samples at typical the worst is 9.87 µA.

## Ripple against the step

A copy of the `ripple` deck with its two levels moved to smaller steps gave, at typical:

| Step from the 120 µA mean | ±15 µA | ±30 µA | ±60 µA | ±100 µA |
|---|---|---|---|---|
| First cut (µA) | 2.8 | 5.5 | 10.8 | 12.4 |
| This chain (µA) | 2.54 | 4.98 | 9.51 | 8.68 |

The figure is linear in the step up to ±60 µA, at about 17 /V in the plan's first-order terms (2.54 µA for a 15 µA step and 10 mV tones). The sum of s'_k therefore hardly moved from the first cut's 18 /V, while 3 µA at ±100 µA needs about 3 /V. Beyond ±60 µA the post-amplifier limits, which is why the ±100 µA figure falls below the ±60 µA one.

## Ripple along the chain

`make ripple-nodes` steps the input from the mean by 0, ±15, ±30, ±60 and ±100 µA and prints, for each stage, the mean level of both halves and the peak-to-peak difference between their ripple (both 10 mV tones). At typical:

| Step (µA) | TIA (mV) | CH1 (mV) | CH2 (mV) | CH3 (mV) | Buffer (mV) |
|---|---|---|---|---|---|
| 0 | 0.6 | 1.4 | 4.8 | 1.1 | 2.4 |
| -15 | 0.3 | 5.0 | 31.6 | 10.6 | 29.8 |
| +15 | 1.4 | 3.1 | 24.4 | 9.5 | 27.0 |
| -30 | 1.1 | 8.9 | 59.2 | 20.4 | 58.0 |
| +30 | 2.2 | 7.0 | 50.7 | 19.1 | 53.2 |
| -60 | 2.8 | 16.6 | 104.0 | 38.2 | 109.5 |
| +60 | 4.0 | 14.7 | 74.3 | 22.9 | 65.9 |
| -100 | 5.4 | 26.2 | 70.5 | 29.4 | 98.3 |
| +100 | 6.4 | 24.2 | 18.4 | 10.2 | 41.7 |

At -100 µA the signal half's CH2 output sits 522 mV above the replica's and the buffer output 265 mV below it, so CH2 and the buffer limit at both bit levels. The node differences include the ripple that each stage receives from the one before, so they do not give a stage's own share.

## Each block's share

To find each block's own share, scratch copies of the top level fed the rippled supply to one block only and held every other block on a clean supply of the same voltage. The `ripple` bench at typical then gave, referred to the input in µA (100 MHz and 1 GHz tones):

| Block on the rippled supply | Low level | High level |
|---|---|---|
| TIA halves (MN1/MP1 pair, G_m2, G_m3) | 5.6, 5.3 | 6.0, 5.6 |
| of which R_SP and MP1 alone | 5.8, 5.8 | 6.1, 6.1 |
| of which G_m2 alone | 0.4, 2.8 | 0.4, 2.8 |
| of which G_m3 alone | 0.3, 2.9 | 0.4, 3.4 |
| CH1 | 4.0, 4.2 | 3.4, 3.5 |
| CH2 | 4.2, 4.2 | 2.1, 2.1 |
| CH3 | 4.0, 4.0 | 2.4, 2.5 |
| Buffer | 2.2, 2.2 | 1.3, 1.3 |
| MCAN, R_C and the integrator | 0.1, 0.3 | 0.03, 0.3 |
| Wells (`isolbox` rings, well bias) | 0.9, 1.4 | 0.4, 0.2 |
| Whole receiver | 8.1, 8.7 | 4.1, 3.6 |

The shares add to about 21 µA at the low level, while the whole receiver gives 8.7 µA, so the TIA's share and the post-amplifier's partly cancel. MCAN fed alone injects 4.4 µA on the mean and the integrator alone 4.3 µA, and the two cancel because C_I is returned to `vdd`. Together they leave under 0.3 µA.

The largest share is the TIA's feedback pair. Its output `out` follows about half of the supply ripple, so MP1 and MN1 each see a gate-source ripple, and at balance their degenerated transconductances, g_m/(1 + g_m R_S), are equal and their currents cancel at `in`. Within a bit the pair splits to about 130 µA and 30 µA (77 µA at balance). A hand estimate from the pair's g_m puts the difference of the two transconductances near 0.4 mS, which turns the 5 mV of gate-source ripple into about 2 µA at `in`, the same order as the measured share. This matches the plan's first-order model, in which each stage adds s'_k·I_bit·ΔV_dd whatever the gain around it. The post-amplifier's shares come from the same cause in each inverter whose input or output is moved off its threshold.

## Attempts

Every attempt was run with `signoff sim signoff/receiver.toml ripple --corner typical --samples 0` on the schematic, with a stand-in for the body-bias loop that held both wells at 0.05 V, and changes only what the table names. None of the attempts ran the real body-bias loop or the extracted cells.

| Attempt | Change | `ripple_in` at typical | Other effect |
|---|---|---|---|
| First cut | Sizes before the well bias, stand-in bias | 10.0 µA (12.4 µA at zero bias) | |
| 1 | Chain resized for the corners (Z_T1 = 762 Ω, CH2 transconductor 10 µm), stand-in bias | 9.03 µA | every other row met |
| 2 | As 1 with the CH2 transconductor at 5 µm, stand-in bias | 17.0 µA | `fast_cold` at 78 dBΩ instead of 83 |
| 3 | As 1 with CH2 R_F at 0.55 times, stand-in bias | 17.2 µA | `fast_cold` at 78 dBΩ |
| 4 | As 1 with MN1/MP1 at 10.3 µm (121 µA, Z_T1 = 630 Ω), stand-in bias | 12.4 µA | 34.6° AVCF margin at `fast_cold` |
| 5 | As 1 with MN1/MP1 at 4.5 µm and R_S of 760 Ω (Z_T1 = 985 Ω), stand-in bias | 6.77 µA | 2.87 GHz at `slow_hot` |
| 6 | MN1/MP1 at 5 µm, R_S of 687 Ω bypassed by 40 fF, R_FB of 362 Ω (Z_T1 = 909 Ω), stand-in bias | 8.68 µA | every other row met |

The committed design of that chain, with the real body-bias loop, the bypass of 28 fF and both drawn cells extracted, gave 8.71 µA at typical, 8.32 µA at `slow_hot`, 8.33 µA at `slow_cold` and 2.81 µA at `fast_cold` (`signoff sim signoff/receiver.toml ripple --corner typical,slow_hot,slow_cold,fast_cold --samples 0`).

Attempts 2 and 3 show that less gain ahead of CH3 and the buffer raises their referred shares. Attempts 4 and 5 show that the TIA pair's share falls as its degeneration rises (larger g_m R_S at each bit level), not as its current rises.

## Why the limit is out of reach

To reach 3 µA every main share must fall to about 1 µA and the TIA pair's by about five times. The pair's share scales with the difference of 1/(R_S + 1/g_m) between its two branches at the bit levels. By the same hand estimate, a fifth of it needs g_m R_S of about 4 in the branch that carries 40 µA, which means an R_S of about 2.5 kΩ and about 0.2 V across each degeneration resistor at the balance current. At 1.08 V that leaves no headroom for the pair and G_m2, and Z_T1 near 1.3 kΩ would need an AVCF loop whose margin at `fast_cold` is already at 45° for 3 GHz at `slow_hot` (attempt 5 loses that bandwidth already). The four post-amplifier stages each add 1.3 to 4.2 µA by the same mechanism. Their s'_k is roughly the relative change of an inverter's g_m with its input level, which the sizes hardly move at a fixed supply, and attempts 2 and 3 show that lowering their gain only raises their referred shares. A post-amplifier supply filtered for both halves would lower their shares, but a first-order RC with a useful corner below 100 MHz needs hundreds of picofarads of MIM at the post-amplifier's 4 mA, with the drop it causes taken from a 1.08 V supply.

The row therefore stays printed as unmet, with 8.71 µA at typical, the committed design's figure, as its best figure.

## Revision 2

The tuned feedback resistors bypass `vtune` to `vdd`, so each shunt's gate-source voltage rises with the supply and supply ripple on the shunt lowers a stage's gain when the supply's own effect on g_m raises it. `signoff run signoff/receiver.toml --release` on the extracted cells gives 6.34 µA at typical, 5.52 µA at `slow_hot`, 5.14 µA at `slow_cold` and 5.94 µA at `fast_cold`, and 4.29 to 8.67 µA over the 20 mismatch samples at typical. That is below the untuned chain's figures at three corners and above its 2.81 µA at `fast_cold`, where the shunts carry most of the feedback and their own drive sets the ripple. The row stays out of reach: every stage still turns ripple into signal in proportion to its excursion.

With `vtune` forced by an ideal source from `vdd` in a scratch copy of the chain (the shunt loop not yet built, schematic), the stage shares of `make ripple-nodes` at typical were, in mV of the difference between the halves (TIA, CH1, CH2, CH3, buffer):

| Step from the mean | Before (untuned chain, table above) | `vtune` at 1.08 V |
|---|---|---|
| -15 µA | 0.3, 5.0, 31.6, 10.6, 29.8 | 0.1, 2.7, 15.6, 7.7, 23.4 |
| -100 µA | 5.4, 26.2, 70.5, 29.4, 98.3 | 5.1, 15.4, 32.1, 11.9, 48.2 |
| +100 µA | 6.4, 24.2, 18.4, 10.2, 41.7 | 6.1, 3.4, 8.0, 10.0, 38.5 |

Each post-amplifier stage's share roughly halves, and the TIA pair's is unchanged, because R_FB sets only a small part of it. The same scratch copy with `vtune` held to `vss` instead of following `vdd` gave 8.25 µA at typical and 16.4 µA at `fast_cold`, against 4.47 and 4.93 µA, which is why `vtune` is bypassed to `vdd`. `make ripple-nodes` was not run again on the final design with the shunt loop closed.

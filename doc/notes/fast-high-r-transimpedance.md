# Transimpedance at the fast crossing with high R and C

## Symptom

At ff with high R and C, 1.32 V and 0 °C (`fast_wcs_cold` of `signoff/crossed.toml`), the transimpedance of the chain before the tuned resistors rose as its feedback resistors fell. With R_FB and every R_F scaled together, `signoff sim signoff/crossed.toml ac --corner fast_wcs_cold --schematic` gave:

| Scale of R_FB and every R_F | Z_T at 100 MHz (dBΩ) |
|---|---|
| 1.0 | 78.2 |
| 0.85 | 85.3 |

The 0.85 row comes from a copy of the same deck with the resistors scaled, through its `.op` and a 100 MHz `.ac`. A gain that rises as R falls means that the chain does not sit where its small-signal gain was sized.

## Cause

Both halves of the chain drift together toward a rail, and the stage that gets there loses its gain. The `.op` of the same deck gives, for both halves:

| Node | Signal half, scale 1.0 (V) | Replica half, scale 1.0 (V) | Signal half, scale 0.85 (V) | Gain to this node, scale 1.0 | Gain, scale 0.85 |
|---|---|---|---|---|---|
| TIA `out` | 0.687 | 0.687 | 0.687 | 58.0 dBΩ | 58.0 dBΩ |
| CH1 `x` | 0.703 | 0.704 | 0.703 | | |
| CH1 `out` | 0.652 | 0.649 | 0.657 | 5.1 | 4.3 |
| CH2 `out` | 0.361 | 0.345 | 0.449 | 7.3 | 6.3 |
| CH3 `out` | 0.486 | 0.478 | 0.571 | 0.55 | 0.54 |
| Buffer `out` | 1.175 | 1.179 | 1.097 | 0.50 | 1.61 |

The TIA output sits at the balance voltage of MN1 and MP1, which is 10 to 15 mV below the threshold of the Cherry-Hooper inverters at every corner (CH1 `x` against TIA `out` in the `.op` of `typical`, `slow_hot`, `slow_cold`, `fast_cold` and all four crossings). CH1's transconductor then sources current into `x`, and CH1, CH2 and CH3 amplify the difference as if it were signal. Every stage has the same gain in both halves, so both halves move alike. The cancellation loop senses only `outp - outn` and nulls that difference (4 mV here), but nothing holds their common level. At ff with high R and 1.32 V the gain from the TIA output to CH2's output is about 37, so the 15 mV difference moves CH2's output 0.34 V below its threshold, and the buffer's output reaches 1.175 V, 0.145 V from `vdd`. Its PMOS leaves saturation and the buffer's gain falls from about 1.6 to 0.5. A lower R lowers the gain of CH1 and CH2, the drift shrinks, and the buffer's gain comes back faster than CH1 and CH2 lose theirs, so Z_T rises.

The same drift shows at `fast_wcs_hot` (76.4 dBΩ, buffer output at 1.16 V, CH2's output 59 mV apart between the halves while the loop holds the outputs 10 mV apart) and is small at `fast_cold` (buffer output at 0.886 V), `typical` (0.655 V) and the slow corners, where the chain's gain is lower.

A narrower CH1 transconductor (PMOS 16 µm in place of 17.5 µm) lowered CH1's threshold and moved CH1's output 20 mV closer to its own threshold, but Z_T at `fast_wcs_cold` then rose to 93.3 dBΩ. The DC gain from the TIA output to CH2's output is 30 to 50 at the fast corners, so a threshold difference of a few millivolts is enough to move the last stages, and a fixed device size can't null it over the corners.

## Fix

The drift follows the chain's gain, so the tuned feedback resistors that bring the fast corners' gain down also remove it. With the shunts of the tuned chain forced to `vtune` = 1.30 V at `fast_wcs_cold` (schematic, `vtune` from an ideal source in a scratch copy), CH1's and CH2's gains fall to 1.4 and 2.2, every stage output of both halves sits within 50 mV of its threshold, the buffer's output sits at 0.73 V, and Z_T is 70.0 dBΩ. Between the shunt off and full drive Z_T at that crossing first rises, from 75.1 dBΩ with the shunt off to 83.7 dBΩ at 1.15 V as the drift falls back, and then falls with R. The loop that sets `vtune` must therefore reach well past that peak at the fast crossings and must not rest near it.

Size the resistor range from runs in which every stage's output stays within about 0.25 V of its threshold. Check the `.op` of every stage in both halves, not only the differential output, because the cancellation loop hides a drift that both halves share.

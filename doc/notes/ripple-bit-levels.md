# Supply ripple at the bit levels

The pseudo-differential chain rejects supply ripple well on the mean photocurrent, where both halves sit at their own thresholds. Within a bit the signal half sits at 20 µA or 220 µA while the replica stays balanced, and the ripple that reaches the differential output then grows by two orders of magnitude.

## Failure

The `ripple` bench at typical (`make typical`, schematic) gives 0.21 µA referred to the input in the `.ac` on the mean, but 11.5 µA (100 MHz) and 12.4 µA (1 GHz) right after a step to 20 µA, and 4.4 and 3.8 µA after a step to 220 µA. Over 20 mismatch samples the worst is 14.4 µA. The limit is 3 µA.

## Cause

`make ripple-nodes` steps the input to 20 µA and prints the peak-to-peak ripple of each node for 10 mV tones at 100 MHz and 1 GHz. Both TIA outputs follow the supply alike (about 20 mV each), so the TIA pair does what the plan expects. The first two Cherry-Hooper stages of the signal half do not. Driven 53 mV off balance by the TIA, their outputs sit 180 mV and 510 mV above the replica's, and their ripple grows to 43 mV and 92 mV against 14 mV and 18 mV on the replica side. An inverter's threshold follows about half the supply, while an output pushed toward a rail follows that rail, and each stage after it amplifies the difference. The cause is therefore the gain of the post-amplifier off balance, not the TIA's first-stage current, which design-review finding 7 addressed.

## Fix

None yet. The row stands on the pending list with its figure. The candidates left are a post-amplifier stage whose threshold does not follow the supply, or a supply for the post-amplifier that the signal and replica halves share through a filter. Attempts so far:

| Attempt | Change | `ripple_in` at typical |
|---|---|---|
| 1 | First cut, post-amplifier at 64.3 dBΩ in the whole chain | 18.4 µA |
| 2 | Second stage's R_F from 690 Ω to 890 Ω, 67.2 dBΩ in the whole chain | 14.1 µA |
| 3 | Wider TIA with a silicided-poly R_FB, 67.7 dBΩ and 3.34 GHz | 12.4 µA |
| 4 | Gain moved from CH1 and CH2 toward CH3 (five splits of the three feedback resistors, 460 to 1000 Ω) | 13.5 to 18.4 µA |

Attempt 4 ran `ac`, `noise`, `ripple` and `eye` at typical in one scratch copy per split. Every split with less gain in the first two stages gave more ripple, not less, so the first stages' operating point alone does not explain the loss. The design keeps the split of attempt 3.

The transient check of the plan confirms it. `make ripple-prbs` runs the PRBS7 eye at typical with 10 mV tones at 100 MHz and 1 GHz on the supply, and the eye falls from 411 mV to 320 mV.

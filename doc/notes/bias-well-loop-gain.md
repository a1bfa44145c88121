# Well loop gain with PMOS copies

## Failure

After the replica was rebuilt from unit fingers with a PMOS copy into a sense resistor to `vss` (see the note on replica mismatch), `bias_loop` could no longer show a well-loop margin at `slow_bcs_hot` of `signoff/crossed.toml`. Moved to 0.25 V of forward bias, the loop had 3.4 dB at 1 Hz, below the 6 dB at which the bench tells a crossover from a limit (`signoff sim signoff/crossed.toml bias_loop --corner slow_bcs_hot --schematic --samples 0`). The same bench gave 6.8 dB there for the single NMOS copy, and the well loop's gain at typical fell from 17.6 to 13.1 dB. Every other corner and crossing still showed a well margin of 84 deg or more.

## Cause

Not found. The replica and its PMOS copy carry the same current as the replica and its NMOS copy, so the loop's sensitivity to the wells should be the same. Ten runs at `slow_bcs_hot` ruled out the following:

| Change (scratch) | Well-loop gain at 1 Hz, moved (dB) |
|---|---|
| As committed, three PMOS copy units into 18 kΩ to `vss` | 3.4 |
| Tail bias raised about 45 % (`xrb` 15 µm) | 4.4 |
| As above, well loads raised from 150 to 200 kΩ | 4.9 |
| Tail raised, PMOS cascode (gate at `vss`) between the copies and the sense node | 4.4 |
| Three NMOS copy units into 18 kΩ from `vdd`, the landed reference and amplifier inputs | 6.9 |
| As committed with the shunt wells merged, well loads raised from 150 to 300 kΩ | 5.4 |
| Four-unit shunt replica, both well drivers (`xmnp`, `xmpn`) twice as wide | 6.1 |

The 300 kΩ loads also raised the forward limit at `slow_bcs_hot` from 0.44 to 0.48 V and `bias_settle` there from 15.1 to 21.3 µs, so they were not kept. Twice the driver width showed a margin (105.5 deg) but only 0.1 dB above the bench's floor, raised the forward limit at `slow_bcs_hot` from 0.44 to 0.49 V, above the 0.45 V that holds the chain's body current at 100 C, and `bias_settle` there from 8.9 to 16.3 µs, so it was not kept either. Doubling the load gave only 2 dB, which suggests that at 100 C the wells' own junctions and the limit devices carry most of the well's conductance at 0.25 V. The second-last row is run with the landed bench on the landed block with only the replica and copy changed, so the NMOS copy restores the gain. The cascode did not, so the copies' output resistance is not the cause.

## Status

Open. The block with the four-unit shunt replica (note on `vtune` spread) still gives 3.4 dB there (`signoff sim signoff/crossed.toml bias_loop --corner slow_bcs_hot --schematic --samples 0`). The PMOS copy was kept because it cuts the typical power's spread over mismatch by about 0.5 mW against three NMOS units. The row `bias_stability` therefore fails at `slow_bcs_hot` until the cause is found or the copy goes back to NMOS units. Moving to NMOS units needs about seven units for the same matching, about 50 µA more in the block.

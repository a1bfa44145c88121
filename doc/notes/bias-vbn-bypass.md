# vbn bypass with the shunt wells

## Failure

The chain's eight feedback shunts moved into isolated p-wells of their own on `vbn`. The `vbn` bypass `xcn` (175 µm square) had been sized for the three block boxes and this block's own box, and with the eight new `isolbox` devices it came to only 20.1 times the p-well junction at `slow_bcs_cold`, where the MIM is at its low corner and the wells at their highest forward bias. The plan asks for at least 20 times at every MIM corner.

## Cause

The eight shunt boxes add 0.29 pF at `slow_bcs_cold` (1.77 pF for the four earlier boxes, 2.05 pF for all twelve), 16 % more junction.

## Fix

`xcn` is now 180 µm square. The figures come from a scratch `.ac` at 1 MHz of the twelve `isolbox` devices of `rx_afe` and `body_bias`, ring at `vdd`, with `vbn` at each corner's operating point from `startup`, and of `xcn` alone:

| Corner | `vbn` (V) | Junction (pF) | `xcn` (pF) | Ratio |
|---|---|---|---|---|
| `slow_cold` | 0.68 | 2.05 | 53.5 | 26.2 |
| `slow_bcs_cold` | 0.70 | 2.05 | 43.8 | 21.3 |
| `slow_bcs_hot` | 0.44 | 2.03 | 43.8 | 21.6 |
| `typical` | 0.01 | 1.74 | 48.6 | 28.0 |
| `fast_cold` | 0 | 1.68 | 43.8 | 26.1 |

The larger bypass slows the wells' start by little: `bias_settle` at `slow_bcs_hot` read 15.1 µs with it against 15.2 µs before, on the same block.

# Body-bias loop of the wrong sign

The error amplifier of `body_bias` must raise the forward bias when the replica inverter draws less than its target current, that is when `sense` sits above `ref`.

## Failure

With the drains of the input pair swapped in a scratch copy of `body_bias` (the same as swapping its inputs, with `xma` still on `sense`), `bias_loop` failed at typical but `startup` passed it:

| Bench, typical, inputs swapped | Printed |
|---|---|
| `bias_loop` | `forward_n = 0.6511`, `forward_p = 0.6327`, `gain_db = -101.2`, `phase_margin = -180` |
| `startup` (first version) | `op_vbn = 0.65109`, `end_vbn = 0.65109`, `bias_settle = 8.1317` |

## Cause

The `.op` does not stop at the unstable balance. It settles in the latched state with both wells near their forward limit, and the transient from 0 V runs to the same state, so the settling time against the `.op` looks normal. A `.nodeset` of the wells at zero forward bias did not move the `.op`.

## Fix

`startup` now also checks that the wells end where the error amplifier drives them. When `sense - ref` is more than 30 mV off balance, the amplifier pushes both wells to one limit, above 0.3 V of forward bias for a positive error and below 0.05 V for a negative one. If the wells end at the other limit, `bias_settle` is the whole 30 µs window. `bias_loop` also reports a wrong sign where the loop's gain is too small to read one: if the forward bias falls as the bench raises the sense node, it prints a margin of -180 degrees.

The final `body_bias`, with the pair's drains swapped in a scratch copy, then fails both rows at every corner (`signoff sim signoff/receiver.toml startup bias_loop --corner C --schematic --samples 0`), while the correct loop passes both at every corner:

| Corner, inputs swapped | Latched state, p-well and n-well | `startup.bias_settle` | `bias_loop.phase_margin` |
|---|---|---|---|
| typical | 0.663 V, 0.644 V | 30 µs | -180 deg (-103.9 dB at 1 Hz) |
| slow_hot | 0 V, 0.012 V | 30 µs | -180 deg (-71.7 dB at 1 Hz) |
| slow_cold | 0 V, 0 V | 30 µs | -180 deg (-213.1 dB at 1 Hz, bias falls from 0.563 to 0.391 V as the sense node rises) |
| fast_cold | 0.726 V, 0.712 V | 30 µs | -180 deg (-162.8 dB at 1 Hz, bias falls from 0.722 to 0.038 V as the sense node rises) |

These figures are for the block with the rest drive and the 10 µA tail. Below -150 dB at 1 Hz the sign of the loop gain is rounding noise, so `bias_loop` moves such a loop like one at its limit, and its sweep of -100 to 100 µA into the sense node shows the wrong sign.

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

`startup` now also checks that the wells end where the error amplifier drives them. When `sense - ref` is more than 30 mV off balance, the amplifier pushes both wells to one limit, above 0.3 V of forward bias for a positive error and below 0.05 V for a negative one. If the wells end at the other limit, `bias_settle` is the whole 30 µs window. The swapped copy then prints `bias_demand = -0.43296` and `bias_settle = 30` at typical and fails the 20 µs limit, and the correct loop is unchanged at every corner (`signoff sim signoff/receiver.toml startup --corner C`, schematic).

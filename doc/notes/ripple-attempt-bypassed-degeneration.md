# Supply ripple, attempt with bypassed degeneration

This is the record of the sixth attempt of the note on supply ripple at the bit levels.

## Change

MN1 and MP1 were set to 5 µm with source resistors of 687 Ω, each bypassed by 40 fF so that the degeneration acts at low frequency and costs no bandwidth, and R_FB was set to 362 Ω, for Z_T1 = 909 Ω. A stand-in for the body-bias loop held both wells at 0.05 V. This is the chain that was then committed, with a bypass of 28 fF.

## Run

```
signoff sim signoff/receiver.toml ripple --corner typical --samples 0
signoff sim signoff/receiver.toml ripple --corner typical
```

Both ran on the schematic with the stand-in bias. The second run takes the 20 mismatch samples of the row `supply_ripple_mismatch`.

## Figures

| Figure | Value |
|---|---|
| `ripple_in` at typical | 8.68 µA, against the specification's 3 µA |
| Worst of the 20 mismatch samples at typical | 9.87 µA |
| Every other row of the receiver | met |

The committed chain of this attempt, with the real body-bias loop and both drawn cells extracted, later gave 8.71 µA at typical, 8.32 µA at `slow_hot`, 8.33 µA at `slow_cold` and 2.81 µA at `fast_cold`, and 5.37 to 11.35 µA over the 20 mismatch samples at typical.

## Outcome

The bypass kept the bandwidth that the fifth attempt lost, but the degeneration that it leaves at low frequency is no larger, so the pair's share stayed. The TIA pair, each Cherry-Hooper stage and the buffer each add 2 to 6 µA at a bit level. The change was kept for its other rows, and the ripple rows stay unmet.

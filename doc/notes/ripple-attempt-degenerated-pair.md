# Supply ripple, attempt with a more degenerated feedback pair

This is the record of the fifth attempt of the note on supply ripple at the bit levels.

## Change

MN1 and MP1 were narrowed to 4.5 µm and their source resistors R_SN and R_SP raised to 760 Ω, so that Z_T1 rose to 985 Ω. Everything else was the chain resized for the corners (CH2 transconductor 10 µm), with a stand-in for the body-bias loop that held both wells at 0.05 V. The idea was a larger g_m·R_S in each branch of the pair, so that the two branches' transconductances move less apart at the bit levels.

## Run

```
signoff sim signoff/receiver.toml ripple --corner typical --samples 0
signoff sim signoff/receiver.toml ac --corner slow_hot --samples 0
```

Both ran on the schematic, in a copy of the project that differed only in the pair's width and source resistors.

## Figures

| Figure | Value |
|---|---|
| `ripple_in` at typical | 6.77 µA, against 9.03 µA before the change and the specification's 3 µA |
| Bandwidth at `slow_hot` | 2.87 GHz, against the specification's 3 GHz |

The 20 mismatch samples were not run for this attempt, because it lost the bandwidth at `slow_hot`, which the specification holds.

## Outcome

More degeneration lowered the pair's share, as the first-order model predicts, but the larger drop across R_S and the higher Z_T1 cost the bandwidth at `slow_hot`. The change was not kept. A fifth of the pair's share would need g_m·R_S of about 4 in the 40 µA branch, about 0.2 V across each source resistor, which a 1.08 V supply can't give.

# Supply ripple, attempt with a wide feedback pair

This is the record of the fourth attempt of the note on supply ripple at the bit levels.

## Change

MN1 and MP1, the feedback pair of each TIA half, were widened to 10.3 µm, so that the pair carries 121 µA at balance and Z_T1 falls to 630 Ω. Everything else was the chain resized for the corners (Z_T1 = 762 Ω, CH2 transconductor 10 µm), with a stand-in for the body-bias loop that held both wells at 0.05 V. The idea was to move the pair's current further above the 100 µA bit swing, so that its split at the bit levels moves its transconductance less.

## Run

```
signoff sim signoff/receiver.toml ripple --corner typical --samples 0
```

It ran on the schematic, in a copy of the project that differed only in the pair's width.

## Figures

| Figure | Value |
|---|---|
| `ripple_in` at typical | 12.4 µA, against 9.03 µA before the change and the specification's 3 µA |
| AVCF loop margin at `fast_cold` | 34.6°, against the specification's 45° |

The 20 mismatch samples were not run for this attempt, because the nominal figure already missed the limit by four times.

## Outcome

More current in the pair raised the ripple. The pair's share follows the difference between the degenerated transconductances of its two branches, not its current, and the wider pair also lost the AVCF margin at `fast_cold`. The change was not kept.

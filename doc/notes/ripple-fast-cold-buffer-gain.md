# Supply ripple at fast_cold, attempt with more buffer gain

This is one of three attempts to bring the supply ripple at `fast_cold` back to the 2.81 µA of the chain before the tuned resistors. The design of the note on the bandwidth margin at the slow, hot corners gives 3.91 µA there (5.94 µA in the landed revision 2).

## Change

The buffer's feedback resistor was raised from 263 Ω (`rppd` 1 × 0.75 µm) to about 300 Ω (1 × 0.9 µm). The buffer is the last stage, so more of its gain refers its own supply share to the input through more gain, while the earlier stages' shares are unchanged.

## Run

```
signoff sim signoff/receiver.toml ripple --corner fast_cold --samples 0 -j 2
```

It ran with `tia_pair` and `postamp` extracted, in the project with only this change.

## Figures

| Figure (µA) | This attempt | Design |
|---|---|---|
| low level, 100 MHz | 3.26 | 3.31 |
| low level, 1 GHz | 3.86 | 3.91 |
| high level, 100 MHz | 2.25 | 2.85 |
| high level, 1 GHz | 2.06 | 2.72 |
| `ripple_in` | 3.86 | 3.91 |

The 20 mismatch samples were not run.

## Outcome

The figure fell by 0.05 µA. The low level at 1 GHz sets it, and the buffer's share there is small, so the stages ahead of the buffer carry the rest, as in the note on supply ripple at the bit levels. The change was not kept.

# Supply ripple at fast_cold, attempt with a narrower CH3 shunt

This is one of three attempts to bring the supply ripple at `fast_cold` back to the 2.81 µA of the chain before the tuned resistors. The design of the note on the bandwidth margin at the slow, hot corners gives 3.91 µA there (5.94 µA in the landed revision 2).

## Change

CH3's shunt was narrowed from 30 µm (15 fingers) to 20 µm (10 fingers), as in CH1 and CH2, with the post-amplifier redrawn and the two CH3 shunt boxes in `circuit/rx_afe.sp` set to their drawn 9.85 × 5.4 µm. At `fast_cold` the shunts rest fully on, so a narrower shunt leaves more of CH3's gain ahead of the buffer, whose share would then be referred to the input through more gain.

## Run

```
signoff sim signoff/receiver.toml ripple --corner fast_cold --samples 0 -j 2
```

It ran with `tia_pair` and `postamp` extracted, in the project with only this change.

## Figures

| Figure (µA) | This attempt | Design |
|---|---|---|
| low level, 100 MHz | 3.41 | 3.31 |
| low level, 1 GHz | 3.98 | 3.91 |
| high level, 100 MHz | 2.29 | 2.85 |
| high level, 1 GHz | 2.08 | 2.72 |
| `ripple_in` | 3.98 | 3.91 |

The 20 mismatch samples were not run.

## Outcome

The high level fell, but the low level, which sets the figure, rose. The change was not kept.

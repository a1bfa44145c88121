# Supply ripple at fast_cold, attempt with a narrower TIA shunt

This is one of three attempts to bring the supply ripple at `fast_cold` back to the 2.81 µA of the chain before the tuned resistors. The design of the note on the bandwidth margin at the slow, hot corners gives 3.91 µA there (5.94 µA in the landed revision 2).

## Change

The shunt across R_FB's p+ part was narrowed from 24 µm (12 fingers) to 16 µm (8 fingers), with `tia_pair` redrawn. The shunt boxes of the TIA in `circuit/rx_afe.sp` kept their 10.87 µm length, which only moves the p-well junction on `vbn`. At `fast_cold` a narrower shunt leaves R_FB and the TIA's forward gain higher, so the post-amplifier's shares are referred to the input through more gain.

## Run

```
signoff sim signoff/receiver.toml ripple --corner fast_cold --samples 0 -j 2
```

It ran with `tia_pair` and `postamp` extracted, in the project with only this change.

## Figures

| Figure (µA) | This attempt | Design |
|---|---|---|
| low level, 100 MHz | 3.26 | 3.31 |
| low level, 1 GHz | 3.82 | 3.91 |
| high level, 100 MHz | 2.81 | 2.85 |
| high level, 1 GHz | 2.65 | 2.72 |
| `ripple_in` | 3.82 | 3.91 |

The 20 mismatch samples and the AVCF margin were not run.

## Outcome

The figure fell by 0.09 µA, about 2 %, far from the 1.1 µA needed. A narrower TIA shunt also lowers the AVCF margin at the fast corners, which the tuned resistors' note sized with 24 µm. The change was not kept.

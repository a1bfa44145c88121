# Alternative post-amplifier

A second post-amplifier and buffer were sized in parallel with the first cut and run in the whole receiver. They were not taken, and this note keeps what they showed.

## Design

Every stage keeps g_m·R_F at 3 or more, with feedback resistors in silicided poly, because sizings near 2 made a stage's gain pass through zero at `slow_hot`. The buffer gives +5.8 dB into the 60 fF load, and CH1's input inverter has a P/N ratio of 2.2 so that its threshold sits at the TIA's output level.

## Result

Both designs were run through `signoff run signoff/receiver.toml` with the same TIA and integrator (schematic).

| Figure | First cut (kept) | Alternative |
|---|---|---|
| Transimpedance, typical | 67.7 dBΩ | 65.2 dBΩ |
| Bandwidth, typical | 3.34 GHz | 3.33 GHz |
| Noise, typical | 13.99 pA/√Hz | 13.93 pA/√Hz |
| Supply ripple, typical | 12.4 µA | 17.9 µA |
| Supply ripple, worst of 20 mismatch samples | 14.4 µA | 19.0 µA |
| Eye, typical | 411 mV | 364 mV |
| Power, typical | 11.3 mW | 10.8 mW |
| Supply ripple, `fast_cold` | 3.65 µA | 1.56 µA |
| Cancellation loop margin, `fast_cold` | 74.8° | 66.0° |

The first cut was kept for its lower ripple and wider eye at typical.

## What it shows about the first cut

At `fast_cold` the first cut's `outp` sits at about 1.09 V, near the rail, because a few millivolts of threshold difference at the TIA output are amplified along the chain. The compressed output lowers the gain around the cancellation loop, which is why the first cut's loop corner at `fast_cold` (1.13 MHz) is lower than the alternative's (1.86 MHz). A post-amplifier whose stages track the TIA's output level must therefore be checked against the 2 MHz loop-corner limit and the loop's margin at `fast_cold`.

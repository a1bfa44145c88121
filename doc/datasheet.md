# Datasheet

The receiver converts the current of a photodiode into a differential voltage for a slicer, for one 6 Gb/s NRZ lane on IHP SG13G2. It is built from self-biased inverters on a 1.2 V rail that it shares with core logic. The signal half is a modified AVCF TIA, and a dark replica of it, loaded with 40 fF, makes the reference half, so supply ripple reaches both halves alike. Three Cherry-Hooper stages and a shunt-feedback buffer follow on each side. An integrator senses the averaged outputs and drives MCAN, a degenerated PMOS that supplies the mean photocurrent at the TIA input, which also nulls the offset of the whole chain.

All figures on this page are from the schematic with estimated wire loads. They come from `signoff run signoff/receiver.toml`, the run that CI makes, unless a row names another run. You can repeat the typical column with `make typical`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `pd` | input | Photodiode cathode. The photodiode's anode and the bump return to `vss`. |
| `outp` | output | Rises with light. Drives a 60 fF slicer input. |
| `outn` | output | Replica output, the slicer's reference. Drives a 60 fF slicer input. |
| `vdd` | supply | 1.08 to 1.32 V, shared with core logic |
| `vss` | supply | Quiet return |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 °C |
| Photodiode | 0.9 A/W, 40 nA dark current, 10 fF, with 30 fF of bump |
| Input | PRBS7 at 6 Gb/s, 20 to 220 µA (mean 120 µA), 35 ps edges (20 to 80 %) |
| Load | 60 fF on each output |

## Performance

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz (dBΩ) | ≥ 58 | 67.7 | 34.6 | -24.2 | 80.3 |
| -3 dB bandwidth (GHz) | ≥ 3 | 3.34 | 1.35 | 6.30 | 6.18 |
| Peaking (dB) | ≤ 1.5 | 0 | 0 | 10.4 | 0.47 |
| Low corner of the cancellation loop (MHz) | ≤ 2 | 0.35 | none found | none found | 1.13 |
| Input-referred noise (pA/√Hz) | ≤ 15 | 14.0 | 90.9 | | |
| Supply ripple referred to the input (µA) | ≤ 3 | 12.4 | 117 | 563 | 3.65 |
| Vertical eye (mV) | ≥ 110 | 411 | 2.7 | -0.04 | 1003 |
| Power (mW) | ≤ 12 | 11.3 | | | |
| TIA phase margin (deg) | ≥ 45 | 65.3 | 76.9 | -180 | 47.1 |
| Stage phase margin (deg) | ≥ 45 | 69.9 | 75.2 | -180 | 70.2 |
| Cancellation loop phase margin (deg) | ≥ 60 | 86.4 | 180 | -180 | 74.8 |
| Start-up settling (µs) | ≤ 20 | 2.95 | 0.44 | 0.59 | 4.67 |

At `slow_hot` and `slow_cold` the chain is saturated or latched, so the low corner is not found there, and the figures at those corners describe a receiver that does not work. At `slow_hot` the cancellation loop stays below unity gain and prints 180° while it supplies only part of the mean current. The loop benches hold the cancellation loop open at AC while they break another loop, and report -180° for every loop when that held loop has the wrong sign, as it has in the latched chain at `slow_cold`.

Over 30 mismatch samples at typical the output offset spans -3.1 to 3.3 mV, and its mean plus or minus 3σ lies within -4.2 and 5.3 mV (limit ±30 mV). Over 20 samples the supply ripple referred to the input spans 10.2 to 14.4 µA.

With 10 mV tones at 100 MHz and 1 GHz on the supply, the PRBS7 eye at typical falls from 411 mV to 320 mV (`make ripple-prbs`).

![Transimpedance at typical](ac.png)

![PRBS7 eye at typical](eye.png)

## Status

This is the first cut. At typical and at `fast_cold` it meets every row on the transistors but supply ripple (12.4 µA at typical). At the slow corners the self-biased inverters lose too much g_m, the TIA's inner loop changes sign at `slow_cold` and MCAN runs out of range, so the chain stops working there. The PMOS well-bias loop of the architecture plan is the planned fix. The layout and the Verilog-A model are not built yet. `signoff/pending` lists each open row with its best figure, and `doc/notes/` describes each failure with its cause.

# Datasheet

The receiver converts the current of a photodiode into a differential voltage for a slicer, for one 6 Gb/s NRZ lane on IHP SG13G2. It is built from self-biased inverters on a 1.2 V rail that it shares with core logic. The signal half is a modified AVCF TIA, and a dark replica of it, loaded with 40 fF, makes the reference half, so supply ripple reaches both halves alike. Three Cherry-Hooper stages and a shunt-feedback buffer follow on each side. An integrator senses the averaged outputs and drives MCAN, a degenerated PMOS that supplies the mean photocurrent at the TIA input, which also nulls the offset of the whole chain. A body-bias loop compares a replica inverter's current with a resistor-set reference and forward-biases the NMOS p-wells and PMOS n-wells of the gain chain, up to a junction limit of about 0.65 V at 0 °C and 0.45 V at 100 °C, so that the inverters keep their g_m at the slow corners.

The figures on this page come from `signoff sim signoff/receiver.toml` over every bench at the four corners (with `--samples 0`, and at typical with its mismatch samples for the mismatch rows). The TIA pair and the post-amplifier are simulated on their extracted netlists (capacitance only), and the output buffer, the integrator and the bias block as schematics with estimated wire loads. `signoff run signoff/receiver.toml`, which CI makes, judges the same netlists. You can repeat the typical column with `make typical`.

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

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 69.3 | 66.1 | 69.8 | 83.2 |
| -3 dB bandwidth | ≥ 3 GHz | 3.92 | 3.08 | 3.50 | 6.39 |
| Peaking | ≤ 1.5 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.25 | 0.10 | 0.20 | 1.58 |
| Input-referred noise (typical and `slow_hot` only) | ≤ 15 pA/√Hz | 11.4 | 11.6 | 10.2 | 11.1 |
| Supply ripple referred to the input | ≤ 3 µA | 8.71 | 8.32 | 8.33 | 2.81 |
| Vertical eye | ≥ 110 mV | 451 | 263 | 421 | 933 |
| Power (typical only) | ≤ 12 mW | 11.86 | 8.02 | 8.21 | 28.50 |
| TIA phase margin | ≥ 45° | 59.3 | 62.3 | 58.1 | 46.8 |
| Stage phase margin | ≥ 45° | 68.7 | 68.0 | 65.9 | 69.1 |
| Cancellation loop phase margin | ≥ 60° | 87.0 | 90.0 | 88.1 | 71.2 |
| Start-up settling | ≤ 20 µs | 5.0 | 11.1 | 9.5 | 2.9 |
| Body-bias loop phase margin | ≥ 60° | 94.7 | 115.5 | 106.5 | 85.5 |
| Body-bias start-up | ≤ 20 µs | 3.1 | 7.6 | 10.3 | 1.4 |

Over 30 mismatch samples at typical the output offset spans -4.8 to 2.9 mV, and its mean plus or minus 3σ lies within -6.7 and 5.4 mV (limit ±30 mV). Over 20 samples the supply ripple referred to the input spans 5.4 to 11.3 µA. Mismatch in the bias block moves the typical forward bias from 0 to about 0.2 V over the same samples, which the rows above tolerate.

The body-bias loop leaves 0.045 and 0.063 V of forward bias (p-well, n-well) at typical, 0.44 and 0.42 V at `slow_hot`, 0.68 and 0.66 V at `slow_cold` and none at `fast_cold`. The parasitic vertical PNP of the PMOS sources, estimated with the kit's `pnpMPA` in `rx_afe`, carries 0.49 µA at `slow_hot`, 0.32 µA at `slow_cold` and under 0.1 nA at typical, and its current is part of the power figures.

With 10 mV tones at 100 MHz and 1 GHz on the supply, the PRBS7 eye at typical of the first cut fell from 411 mV to 320 mV (`make ripple-prbs`). That run has not been repeated on the resized chain.

![Transimpedance at typical](ac.png)

![PRBS7 eye at typical](eye.png)

## Status

The TIA pair and the post-amplifier are drawn, and every row is met on their extracted netlists at every corner except supply ripple, which analysis and six recorded attempts show out of reach for this architecture (8.71 µA at typical against 3 µA). The bandwidth at `slow_hot`, the TIA margin at `fast_cold` and power at typical are met with little margin. At the crossings of slow transistors with low R and C at 1.08 V, and of fast transistors with high R and C at 1.32 V, the gain, bandwidth, TIA margin and start-up rows fail (`doc/crossed_corners.md`). The Verilog-A model is not built yet. `signoff/pending` lists each open row with its best figure, and `doc/notes/` describes each failure with its cause.

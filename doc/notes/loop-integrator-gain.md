# Integrator gain and the nMOS sink

The integrator in `avg_loop` is a symmetrical OTA. A degenerated nMOS pair drives two pMOS diode loads, and each load is mirrored 4:1 toward `vcan`, one side sourcing current into it and the other sinking current through an nMOS mirror. The loop leaves an input error of (vcan - v0)/A at the integrator, where v0 is the output voltage at which both mirrors balance (about 0.3 V) and A is the DC gain. That error appears directly as differential output offset, so A must stay high over the range of `vcan` that MCAN needs.

## Failure

With a plain nMOS sink (4 µm by 4 µm at 3 µA) the output resistance at `vcan` was about 1 MΩ and A was about 20, where 200 had been planned. The run was a DC sweep of `vcan` from 0.05 to 1.15 V with both inputs at 0.6 V, integrator alone, typical corner.

## Cause

The long lv nMOS of the kit has a low output resistance, and a longer gate does not close the gap. A sweep of single devices at 2 µA and 0.4 V of drain, typical corner, gave:

| L (µm) | nMOS g_ds, W = 4 µm (µS) | pMOS g_ds, W = 8 µm (µS) |
|---|---|---|
| 2 | 1.15 | 0.072 |
| 4 | 0.75 | 0.043 |
| 8 | 0.48 | 0.025 |
| 16 | 0.31 | 0.014 |

## Fix

The sink is cascoded (`xc3`, `xc4`). The cascode gate comes from a 3 kΩ tap on the bias resistor, so no extra bias branch is needed, and the cascodes are wide so that both mirror drains sit at 0.19 V. The output resistance is now 15 MΩ and A about 245 between 0.3 and 0.5 V.

The cascode costs swing at the bottom. The table gives the differential input (mV) that holds `vcan` at each voltage, from DC sweeps of the input with `vcan` held by a source, integrator alone:

| vcan (V) | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0.12 | 9.2 | 15.9 | 4.7 | 8.7 |
| 0.15 | 3.9 | 7.4 | 2.2 | 3.6 |
| 0.20 | 1.2 | 2.0 | 0.7 | 1.1 |
| 0.30 | -0.1 | -0.4 | 0.0 | -0.1 |
| 0.50 | -0.8 | -1.4 | -0.7 | -0.7 |
| 0.80 | -2.2 | -3.7 | -2.5 | -1.9 |
| 1.00 | -6.3 | -69.9 | -38.3 | -3.4 |

You get the full loop gain when MCAN is sized so that `vcan` sits between 0.2 and 0.8 V at every corner. Outside that window the loop still settles, but with the larger residual shown. With 50 mV of differential input the output still reaches 0.06 V and vdd - 0.1 V at every corner.

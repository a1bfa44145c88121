# Device study

Every gain in the receiver is a g_m·R product of a self-biased inverter, so the spread of an inverter's g_m and speed over the corners sets what sizing can hold. The study biases an inverter (W_n = 1 µm, W_p = 2.5 µm, both at the same L) at its own threshold V_M and reads, at each corner of the specification, the constant-current threshold of each device (100 nA·W/L at |V_DS| = VDD/2), the inverter's current, g_m = g_mn + g_mp, its input capacitance with the output held at AC ground, and g_m/(2π C_in). You can rerun it with `make device-study`, which writes the table below and the plot `doc/device_study.png`. All figures on this page come from that run, on the schematic.

![Device study](device_study.png)

| Corner | L (µm) | V_TN (V) | V_TP (V) | V_M (V) | I_D (µA) | g_m (mS) | g_mn/I_D (1/V) | g_mp/I_D (1/V) | C_in (fF) | g_m/2πC_in (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.13 | 0.400 | -0.406 | 0.628 | 24.7 | 0.483 | 9.4 | 10.2 | 5.07 | 15.1 |
| typical | 0.2 | 0.320 | -0.393 | 0.580 | 26.5 | 0.436 | 8.6 | 7.9 | 7.28 | 9.5 |
| typical | 0.3 | 0.270 | -0.378 | 0.554 | 24.6 | 0.366 | 8.0 | 6.9 | 10.32 | 5.6 |
| typical | 0.5 | 0.231 | -0.363 | 0.535 | 19.1 | 0.263 | 7.5 | 6.2 | 16.24 | 2.6 |
| typical | 1 | 0.200 | -0.350 | 0.520 | 11.6 | 0.150 | 7.1 | 5.8 | 30.94 | 0.8 |
| slow_hot | 0.13 | 0.411 | -0.423 | 0.561 | 9.2 | 0.229 | 11.9 | 13.0 | 4.67 | 7.8 |
| slow_hot | 0.2 | 0.320 | -0.390 | 0.527 | 12.0 | 0.236 | 10.0 | 9.7 | 6.68 | 5.6 |
| slow_hot | 0.3 | 0.264 | -0.371 | 0.505 | 11.6 | 0.202 | 9.0 | 8.4 | 9.47 | 3.4 |
| slow_hot | 0.5 | 0.220 | -0.356 | 0.488 | 9.2 | 0.146 | 8.3 | 7.6 | 14.92 | 1.6 |
| slow_hot | 1 | 0.183 | -0.345 | 0.473 | 5.7 | 0.084 | 7.7 | 7.0 | 28.45 | 0.5 |
| slow_cold | 0.13 | 0.488 | -0.505 | 0.554 | 3.4 | 0.134 | 18.3 | 21.3 | 4.56 | 4.7 |
| slow_cold | 0.2 | 0.408 | -0.467 | 0.529 | 6.4 | 0.189 | 14.9 | 14.6 | 6.58 | 4.6 |
| slow_cold | 0.3 | 0.356 | -0.445 | 0.509 | 7.5 | 0.189 | 13.2 | 12.0 | 9.39 | 3.2 |
| slow_cold | 0.5 | 0.313 | -0.429 | 0.491 | 6.8 | 0.152 | 12.0 | 10.4 | 14.90 | 1.6 |
| slow_cold | 1 | 0.276 | -0.416 | 0.474 | 4.6 | 0.094 | 11.1 | 9.3 | 28.58 | 0.5 |
| fast_cold | 0.13 | 0.357 | -0.354 | 0.696 | 64.9 | 0.912 | 6.8 | 7.2 | 5.41 | 26.8 |
| fast_cold | 0.2 | 0.283 | -0.356 | 0.634 | 59.7 | 0.735 | 6.5 | 5.8 | 7.79 | 15.0 |
| fast_cold | 0.3 | 0.237 | -0.343 | 0.602 | 51.9 | 0.587 | 6.2 | 5.1 | 11.02 | 8.5 |
| fast_cold | 0.5 | 0.202 | -0.328 | 0.581 | 38.7 | 0.409 | 5.9 | 4.7 | 17.31 | 3.8 |
| fast_cold | 1 | 0.175 | -0.316 | 0.565 | 22.6 | 0.228 | 5.8 | 4.3 | 32.91 | 1.1 |

A forward bias on the PMOS n-wells, the plan's fallback, was run on the same inverter at `slow_cold` with L = 0.13 µm:

| Corner | L (µm) | n-well below VDD (V) | g_m (mS) | g_m/2πC_in (GHz) |
|---|---|---|---|---|
| slow_cold | 0.13 | 0 | 0.134 | 4.7 |
| slow_cold | 0.13 | 0.2 | 0.165 | 5.6 |
| slow_cold | 0.13 | 0.4 | 0.202 | 6.8 |

## Gate length

The signal path uses L = 0.13 µm. At typical it gives the highest g_m/2πC_in (15.1 GHz against 9.5 GHz at 0.2 µm), and at `slow_hot` it still leads (7.8 against 5.6 GHz). At `slow_cold` the two lengths are equally slow (4.7 and 4.6 GHz), because the threshold sum of about 0.99 V leaves both in weak inversion on a 1.08 V supply, so a longer gate buys nothing there that typical does not pay for. Longer gates are kept for the parts where speed does not count and threshold does: MN1 and MP1 of the TIA, where a lower threshold leaves room for the degeneration drop, and the input pair of the cancellation integrator, whose inputs sit near VDD/2.

## Can sizing alone hold the corners?

It can't. At a fixed width the inverter's g_m falls to 0.47 of typical at `slow_hot` and to 0.28 at `slow_cold`, and rises to 1.9 times typical at `fast_cold`. A chain of about five g_m·R products therefore loses far more than the 8 dB between the typical target (66 dBΩ) and the limit (58 dBΩ) at `slow_cold`. Widening every device by 3.6 times to restore g_m at `slow_cold` would take 3.6 times the typical current, about 32 mW against the 12 mW limit. Width does not move g_m/2πC_in at all, and that ratio, 4.7 GHz at `slow_cold` against 15.1 GHz at typical, bounds every stage's bandwidth. The g_m spread of 6.8 between `slow_cold` and `fast_cold` also sets the damping spread, so peaking at `fast_cold` and bandwidth at `slow_cold` pull the same resistor in opposite directions.

The PMOS well-bias fallback of the architecture plan is therefore needed to close the slow corners. A forward well bias of 0.4 V at `slow_cold` raises g_m from 0.134 to 0.202 mS and g_m/2πC_in from 4.7 to 6.8 GHz (second table). That recovers part of the loss, not all of it, so the loop will also have to reverse-bias the wells at `fast_cold`. The first cut of the receiver is sized at typical without the loop, and the corner rows that it misses stand on the pending list with their figures.

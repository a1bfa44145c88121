# Device study

Every gain in the receiver is a g_m·R product of a self-biased inverter, so the spread of an inverter's g_m and speed over the corners sets what sizing can hold. The study biases an inverter (W_n = 1 µm, W_p = 2.5 µm, both at the same L) at its own threshold V_M and reads, at each corner of the specification, the constant-current threshold of each device (100 nA·W/L at |V_DS| = VDD/2), the inverter's current, g_m = g_mn + g_mp, its input capacitance with the output held at AC ground, and g_m/(2π C_in). It then forward-biases the wells of the same inverter and reads the body current of each well. You can rerun it with `make device-study`, which writes the tables below and the plot `doc/device_study.png`. All figures on this page come from that run, on the schematic.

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

A forward bias on the PMOS n-well alone, with the NMOS body at ground, was run on the same inverter at `slow_cold` with L = 0.13 µm:

| Corner | L (µm) | n-well below VDD (V) | g_m (mS) | g_m/2πC_in (GHz) |
|---|---|---|---|---|
| slow_cold | 0.13 | 0 | 0.134 | 4.7 |
| slow_cold | 0.13 | 0.2 | 0.165 | 5.6 |
| slow_cold | 0.13 | 0.4 | 0.202 | 6.8 |

## Forward bias of both wells

The receiver forward-biases both wells of the gain chain by about the same amount, the NMOS p-wells above ground and the PMOS n-wells below VDD. The table gives the inverter at both gate lengths with both wells biased alike. The body currents are those of one inverter, the p-well current of its 1 µm NMOS and the n-well current of its 2.5 µm PMOS. They are the same at both lengths and at `slow_cold` and `fast_cold`, because the junction models depend on temperature and area but not on the process corner. Reverse leakage is shown as zero.

| Corner | Forward bias, both wells (V) | g_m, L = 0.13 µm (mS) | g_m/2πC_in, L = 0.13 µm (GHz) | g_m, L = 0.2 µm (mS) | g_m/2πC_in, L = 0.2 µm (GHz) | p-well body current (nA) | n-well body current (nA) |
|---|---|---|---|---|---|---|---|
| typical | 0.0 | 0.483 | 15.1 | 0.436 | 9.5 | 0.000 | 0.000 |
| typical | 0.1 | 0.528 | 16.5 | 0.473 | 10.3 | 0.000 | 0.000 |
| typical | 0.2 | 0.579 | 18.0 | 0.513 | 11.1 | 0.000 | 0.000 |
| typical | 0.3 | 0.635 | 19.6 | 0.557 | 11.9 | 0.000 | 0.001 |
| typical | 0.4 | 0.699 | 21.4 | 0.605 | 12.8 | 0.001 | 0.008 |
| typical | 0.5 | 0.771 | 23.5 | 0.657 | 13.9 | 0.018 | 0.076 |
| typical | 0.6 | 0.852 | 25.9 | 0.715 | 15.0 | 0.805 | 1.27 |
| typical | 0.7 | 0.943 | 28.5 | 0.776 | 16.1 | 38 | 43.7 |
| slow_hot | 0.0 | 0.229 | 7.8 | 0.236 | 5.6 | 0.000 | 0.000 |
| slow_hot | 0.1 | 0.259 | 8.7 | 0.261 | 6.1 | 0.000 | 0.000 |
| slow_hot | 0.2 | 0.293 | 9.8 | 0.289 | 6.7 | 0.001 | 0.060 |
| slow_hot | 0.3 | 0.331 | 11.0 | 0.321 | 7.4 | 0.020 | 0.371 |
| slow_hot | 0.4 | 0.376 | 12.3 | 0.355 | 8.1 | 0.426 | 2.18 |
| slow_hot | 0.5 | 0.427 | 13.9 | 0.394 | 8.9 | 9.37 | 17.6 |
| slow_hot | 0.6 | 0.486 | 15.7 | 0.437 | 9.7 | 209 | 238 |
| slow_hot | 0.7 | 0.555 | 17.7 | 0.483 | 10.6 | 4.68e+03 | 4.57e+03 |
| slow_cold | 0.0 | 0.134 | 4.7 | 0.189 | 4.6 | 0.000 | 0.000 |
| slow_cold | 0.1 | 0.161 | 5.5 | 0.217 | 5.2 | 0.000 | 0.000 |
| slow_cold | 0.2 | 0.192 | 6.5 | 0.249 | 5.8 | 0.000 | 0.000 |
| slow_cold | 0.3 | 0.227 | 7.6 | 0.286 | 6.6 | 0.000 | 0.000 |
| slow_cold | 0.4 | 0.269 | 8.9 | 0.326 | 7.4 | 0.000 | 0.001 |
| slow_cold | 0.5 | 0.319 | 10.4 | 0.373 | 8.4 | 0.001 | 0.005 |
| slow_cold | 0.6 | 0.378 | 12.2 | 0.427 | 9.5 | 0.069 | 0.114 |
| slow_cold | 0.7 | 0.450 | 14.4 | 0.488 | 10.7 | 4.69 | 5.65 |
| fast_cold | 0.0 | 0.912 | 26.8 | 0.735 | 15.0 | 0.000 | 0.000 |
| fast_cold | 0.1 | 0.973 | 28.5 | 0.780 | 15.9 | 0.000 | 0.000 |
| fast_cold | 0.2 | 1.041 | 30.4 | 0.829 | 16.8 | 0.000 | 0.000 |
| fast_cold | 0.3 | 1.115 | 32.5 | 0.882 | 17.8 | 0.000 | 0.000 |
| fast_cold | 0.4 | 1.196 | 34.7 | 0.938 | 18.8 | 0.000 | 0.001 |
| fast_cold | 0.5 | 1.286 | 37.2 | 0.998 | 19.9 | 0.001 | 0.006 |
| fast_cold | 0.6 | 1.384 | 39.9 | 1.063 | 21.1 | 0.070 | 0.121 |
| fast_cold | 0.7 | 1.490 | 42.7 | 1.129 | 22.3 | 4.69 | 5.71 |

Both wells together give about twice the rise in g_m of the n-well alone. At `slow_cold` and 0.4 V, g_m rises from 0.134 mS to 0.269 mS, against 0.202 mS with the n-well alone. The body current grows about tenfold for every 0.1 V of bias, and the bias that gives a set current falls by about 0.2 V from 0 °C to 100 °C. For one inverter it stays near 10 nA up to 0.7 V at 0 °C and up to about 0.45 V at 100 °C.

Note that the architecture plan's body currents for this inverter are twice the ones above, because that run counted the self-biased inverter and its driven copy.

## Gate length

The signal path uses L = 0.13 µm. The choice is made at the slow corners with the forward bias where the body-bias loop leaves it, about 0.65 V at `slow_cold` and 0.45 V at `slow_hot`.

At `slow_cold` without bias, L = 0.2 µm gives 1.41 times the g_m of 0.13 µm at the same width (0.189 against 0.134 mS), because the longer device has the lower threshold. Forward bias lowers both thresholds, so that advantage shrinks to 1.13 times at 0.6 V and 1.08 times at 0.7 V. The g_m/2πC_in of 0.2 µm falls further behind as the bias rises, to about 25 % below 0.13 µm at 0.6 and 0.7 V (9.5 against 12.2 GHz and 10.7 against 14.4 GHz). At `slow_hot` the longer gate is ahead only below 0.2 V of bias. At 0.4 and 0.5 V, 0.13 µm gives both the higher g_m (0.376 and 0.427 mS against 0.355 and 0.394 mS) and the higher g_m/2πC_in (12.3 and 13.9 against 8.1 and 8.9 GHz).

Once the bias is applied, 0.13 µm therefore wins at `slow_hot` on both counts and at `slow_cold` on speed, which sets every stage's bandwidth. The 8 to 13 % of g_m that 0.2 µm keeps at `slow_cold` can be bought with width at 0.13 µm for less input capacitance. Longer gates are kept for the parts where speed does not count and threshold does, such as the input pair of the cancellation integrator.

## Can sizing alone hold the corners?

It can't. At a fixed width and no bias, the inverter's g_m falls to 0.47 of typical at `slow_hot` and to 0.28 at `slow_cold`, and rises to 1.9 times typical at `fast_cold`. Widening every device by 3.6 times to restore g_m at `slow_cold` would take about 32 mW against the 12 mW limit, and width does not move g_m/2πC_in at all.

With both wells forward-biased, g_m/2πC_in at L = 0.13 µm reaches 12.2 to 14.4 GHz at `slow_cold` (0.6 to 0.7 V) and 12.3 to 13.9 GHz at `slow_hot` (0.4 to 0.5 V), against 15.1 GHz at typical without bias. That is 0.8 to 0.95 of typical, against 0.31 and 0.52 without bias. The body-bias loop in `circuit/body_bias.sp` applies this bias at the slow corners and none at `fast_cold`, where it can't reverse-bias, so a g_m spread of about 0.8 to 1.9 times typical remains for the chain's sizing.

## Body current and well junctions of the chain

The last table scales the study inverter to the whole chain at the forward bias where the loop leaves the wells (the `forward_n` and `forward_p` figures of `signoff sim signoff/receiver.toml offset --corner C --samples 0`). The chain holds 314.6 µm of NMOS on `vbn` and 791.6 µm of PMOS on `vbp`, counted through `rx_afe` from the circuit files. The junction capacitances are those that the well bypasses of `body_bias` must exceed 20 times. The p-well figure is the kit's `isolbox` model of the chain's three boxes in `rx_afe` and of the bias block's own box, at their `l` and `w`. The n-well figure is an estimate, because the n-well to substrate junction of the PMOS wells is in no simulated netlist. It uses the kit's `ddnwpsub` diode on an assumed n-well of 2.5 times each p-well box plus one box for the bias block, about 6000 µm² in all.

| Corner | p-well bias (V) | n-well bias (V) | p-well body current (µA) | n-well body current (µA) | p-well junction to vdd (pF) | n-well junction to substrate (pF) |
|---|---|---|---|---|---|---|
| typical | 0.053 | 0.054 | 0.000 | 0.000 | 1.68 | 0.53 |
| slow_hot | 0.448 | 0.413 | 0.589 | 0.884 | 1.94 | 0.58 |
| slow_cold | 0.669 | 0.652 | 0.397 | 0.257 | 1.95 | 0.62 |
| fast_cold | 0.000 | 0.000 | 0.000 | 0.000 | 1.61 | 0.50 |

Note that this table was made before the body-bias block gained its rest drive and before the chain's n-well junction entered the simulated netlist. The offset bench of the receiver as it stands gives 0.045 and 0.063 V at typical, 0.444 and 0.421 V at `slow_hot` and 0.679 and 0.663 V at `slow_cold` (p-well, n-well), within 18 mV of the biases above, and `make device-study` has not been rerun with them. The n-well junction to the substrate is now carried in `rx_afe` as the collector junction of the PNP estimate, at the drawn n-well sizes and the buffer's estimate (1580 µm² in all) rather than the 6000 µm² assumed here, so the vbp bypass has more margin than the table shows.

Revision 2 added eight isolated p-wells for the shunts of the feedback resistors (262 µm² on `vbn`) and the shunts themselves (228 µm of NMOS on `vbn`). `make device-study` was not rerun for it, so the table above leaves them out. The `offset` bench bounds the chain's p-well body current with all of them included (its `npn_base_ua` figure).

The chain's body current stays below 1.5 µA at every corner, under the 5 µA that the architecture plan allows. The parasitic vertical PNP of the PMOS sources adds its collector current to the supply. The offset bench prints it from the `pnpMPA` devices in `rx_afe` and `body_bias` (`pnp_ua` and `pnp_limit_ua`).

## Body-bias loop

`circuit/body_bias.sp` holds a replica of the study inverter at half its width (W_n = 0.5 µm, W_p = 1.25 µm, L = 0.13 µm) in the chain's own wells, self-biased at its threshold. A copy of its NMOS draws the replica current through an `rppd` sense resistor, and an error amplifier compares the drop with one PMOS source-gate drop below the supply. A low replica current raises the forward bias of both wells through equal 150 kΩ loads, and a high one turns on a rest drive that pulls each well to its own rail. Each well's drive ends in a junction of the chain's kind, so the bias stops about 0.68 V above the rail at 0 °C and 0.45 V at 100 °C. The reference, the tail current and the replica are all set by resistors or by the replica's own self-bias, so the block has no zero-current state and needs no start-up circuit. The table gives the loop at each corner, on the schematic with the resized gain chain.

| Corner | p-well bias (V) | n-well bias (V) | `bias_settle` (µs) | Loop gain at 1 Hz (dB) | `bias_loop.phase_margin` (deg) | Reference moved by (µA) | Block current (µA) | PNP collector current, chain and limit junction (µA) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.045 | 0.063 | 7.93 | 17.6 | 94.6 | 0 | 75.1 | 0.0001 |
| slow_hot | 0.458 | 0.421 | 8.49 | 10.9 | 114.1 | -3.5 | 66.2 | 1.12 |
| slow_cold | 0.685 | 0.667 | 10.56 | 11.8 | 105.9 | -7.8 | 59.5 | 0.84 |
| fast_cold | 0.000 | 0.000 | 1.60 | 25.3 | 86.0 | +28.1 | 120.9 | 0 |

The biases and PNP currents are the `forward_n`, `forward_p`, `pnp_ua` and `pnp_limit_ua` figures of `signoff sim signoff/receiver.toml offset --corner C --samples 0`. `bias_settle` comes from the `startup` bench, and the loop figures and block current from the `bias_loop` bench, each run with `signoff sim signoff/receiver.toml BENCH --corner C --schematic --samples 0`. The note on the body bias at the crossed corners gives the same figures over the supply and temperature ranges.

At `slow_hot`, `slow_cold` and `fast_cold` the loop sits at one of its limits and has less than 6 dB of loop gain, so `bias_loop` moves its reference by a DC current into the sense node until the loop settles at 0.25 V of forward bias, and measures the margin there. Its output says so. The loop gain and margin in the table are those at the moved point, and the biases are those where the corner leaves the loop. At `fast_cold` the replica draws less than its target while the supply ramps, so the loop drives both wells forward, and after the ramp the rest drive pulls them back to 0 V in about 1.6 µs. Without it they would fall back through their 150 kΩ loads alone, about 7 µs for the p-well.

The PNP figure is an estimate. The kit's `pnpMPA` is placed at the chain's summed PMOS source area in `rx_afe` and at the limit junction's area in `body_bias`, and its base current adds to the junction current that the MOS models already carry, which overstates the well current by about as much. The n-well to substrate junction is in no simulated netlist. The kit's `ddnwpsub` diode (n-well to substrate, with `l` and `w`) models it and could be placed beside the `isolbox` devices in `rx_afe` once the layout gives the n-well areas.

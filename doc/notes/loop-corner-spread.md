# Loop corner over the corners

The cancellation loop has one dominant pole, so its crossover and the receiver's low -3 dB corner both sit near Z_T G_C G_I / (2π C_I). The plan asks for 0.4 to 0.8 MHz at typical and at most 1.2 MHz at `fast_cold`, and the specification's limit is 2 MHz at every corner.

## Failure

With C_I sized so that `fast_cold` lands at 1.1 MHz, the typical corner is 0.37 MHz, below the plan's 0.4 MHz.

## Cause

The window from 0.4 to 1.2 MHz allows a spread of 3.0, and the loop's spread from typical to `fast_cold` is about 3.05. The transimpedance is taken to double, G_C rises about 1.1 times, the MIM falls 0.9 times and G_I rises 1.25 times. G_I follows the bias current, which is set by a resistor from `vdd` and rises 29 % at `fast_cold` (10 % more supply, 10 % less resistance). The pair's g_m rises 31 %, and the 4.1 kΩ degeneration trims that only to 25 %. Stronger degeneration would flatten G_I further, but the integrator's offset grows and its gain falls in proportion.

| Corner | G_I (µS) | Crossover (MHz) | Phase margin (deg) | Low -3 dB corner (MHz) |
|---|---|---|---|---|
| typical | 16.3 | 0.37 | 86.0 | 0.34 |
| slow_hot | 11.8 | 0.19 | 92.5 | not run |
| slow_cold | 14.4 | 0.24 | 92.0 | not run |
| fast_cold | 20.4 | 1.14 | 79.0 | 0.95 |

G_I comes from a DC sweep of the integrator alone. The other columns come from `measure/loop_gain.py` and the `ac` bench run on a behavioural stand-in of the chain in a scratch copy of the project, with 2 kΩ of differential transimpedance at typical, 4 kΩ at `fast_cold`, and an MCAN of 24 µm by 0.13 µm with 2 kΩ of rppd at its source (G_C 0.37 mS at typical, 0.41 mS at `fast_cold`). The slow corners have a low crossover because that MCAN leaves `vcan` at 0.15 to 0.2 V there, where the integrator gain falls.

A later run used the real `tia_pair` with stand-ins of `postamp` and `outbuf` of fixed gain (3.3 V/V at every corner). It gave 0.25 MHz at typical (margin 88 degrees, low -3 dB corner 0.24 MHz from the `ac` bench) and 0.33 MHz at `fast_cold` (margin 87 degrees). At the slow corners that MCAN reaches only 110 µA with `vcan` at 0.07 to 0.11 V, so the loop has no gain left there and `cancel_loop` stops with an error.

## Fix

None yet. C_I is sized at `fast_cold`, as the plan asks. Rerun `cancel_loop` and `ac` at typical and `fast_cold` with the real chain. If its transimpedance rises less than twice at `fast_cold`, you can shrink C_I (xci) and bring the typical corner back into the window.

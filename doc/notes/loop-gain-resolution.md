# Loop gain far below unity

Tian's double injection takes the loop gain from two AC runs at the same break. Where the driving side is far stiffer than the load side, both runs are set by that passive divider, and the loop gain is the small difference of two nearly equal products. The cancellation loop is such a case. At the MCAN gate the driving side is `vcan` on the 4.4 pF integrator capacitor and the load side is the gate alone, about 700 times weaker.

## Failure

A full sign-off run stopped `cancel_loop` at `fast_cold` with "cancel: loop gain has zero or non-finite points".

## Cause

The circuit is not at fault. The loop regulates at `fast_cold`, with `vcan` at 0.477 V, inside the range where the integrator keeps its gain, and 53.1 dB of loop gain at 1 Hz. The zero was one point at 112 GHz, where the loop gain is about -250 dB.

ngspice's `wrdata` printed nine significant digits. The loop gain read from those files agreed with a full-precision run down to about -170 dB (16 GHz). Above that it was rounding noise with a random phase, and at 112 GHz the two runs agreed to the last printed digit.

## Fix

The decks set `numdgt=16`, so `wrdata` prints 17 significant digits, which is all that a double holds. The same deck then gives a smooth loop gain up to 159 GHz (-261 dB) and a margin of 74.9 degrees at 1.39 MHz. The check on zero or non-finite points is kept. Its message now gives the first frequency, and it says that a zero means that the two injections no longer resolve the loop there. If you see it, lower `--stop` for that loop. Never drop the check.

## Results

The run was `signoff sim signoff/receiver.toml tia_loop cancel_loop stage_loop --corner typical,slow_hot,slow_cold,fast_cold -j 2` on a scratch copy of the project, with `cancel_loop` unchanged (`cancel=:vcan:xtia.1`). The `vcan` and `pd` columns come from an `.op` of the `cancel_loop` deck from the full sign-off run at each corner.

| Corner | Loop gain at 1 Hz | Crossover (MHz) | Margin (deg) | `vcan` (V) | `pd` (V) |
|---|---|---|---|---|---|
| typical | 38.0 dB | 0.351 | 86.7 | 0.263 | 0.621 |
| slow_hot | -12.1 dB | none | +180, below unity throughout | 0.209 | 0.457 |
| slow_cold | -48.5 dB, wrong sign | none | -180 | 0.313 | 0.212 |
| fast_cold | 53.1 dB | 1.39 | 74.9 | 0.477 | 0.688 |

The slow corners are results of the circuit, and the script reports them as figures. At `slow_hot` the loop has the right sign but stays below unity gain, so it cancels only part of the mean photocurrent, and `pd` sits 0.10 V below the replica input. At `slow_cold` the chain after the TIA has lost its gain and its sign. The `.op` shows 52 mV between `tiap` and `tian` but only 2 µV between `outp` and `outn`, of the same sign where the chain should invert, so the loop is latched.

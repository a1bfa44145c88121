# Input low-pass corner

Each integrator input passes an rppd resistor into a small MIM capacitor to `vss`, so that the pair sees the mean of `outp` and `outn` and its gates stay off the 60 fF output nodes. The corner must stay at 20 MHz or more at every corner, because its phase adds to the loop's at crossover.

## Failure

The first sizing, 40 kΩ with a 150 fF MIM, was 27 MHz on paper. An AC run of the integrator alone (differential input, 3 dB point of the filtered node) gave 8.6 MHz at typical.

## Cause

The pair's gate capacitance adds to the MIM. A 20 µm by 4 µm device in weak inversion showed about 0.3 pF, twice the MIM.

## Fix

The pair was halved to 10 µm by 4 µm (0.9 mV of pair offset, one sigma), the MIM cut to 5 µm by 5 µm (40 fF) and the resistor to 21.5 kΩ. The gate now sets most of the corner. From the same AC run:

| Corner | Low-pass corner (MHz) | Integrator phase at 1 MHz (deg, ideal 90) |
|---|---|---|
| typical | 27.2 | 78.8 |
| slow_hot | 24.7 | 74.8 |
| slow_cold | 25.6 | 78.1 |
| fast_cold | 29.9 | 80.6 |

The load on each output is 2.1 fF at 3 GHz in parallel with the 21.5 kΩ resistor, whose far end is held by the filter above 27 MHz. At DC it draws no current.

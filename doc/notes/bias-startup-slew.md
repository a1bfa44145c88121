# Slow well charging at slow_cold

## Failure

With a 5 µA error-amplifier tail and 220 kΩ well resistors, `startup.bias_settle` was 16.9 µs at `slow_cold` against the 20 µs limit (`signoff sim signoff/receiver.toml startup --corner slow_cold`, schematic).

## Cause

At `slow_cold` the loop drives the p-well to its 0.67 V limit, and the tail current minus the well resistor's current charges the 40 pF or more of p-well bypass. The charge is slew-limited for most of the ramp.

## Fix

The tail was raised to about 7 µA (`xrb` l = 30 µm) and the well resistors lowered to 150 kΩ (l = 47 µm), which keeps the drive's open-circuit level near 1 V, above the junction limit. `bias_settle` fell to 14.2 µs at `slow_cold`. The limit rose by a few millivolts, because more current ends in the clamp junctions. With the rectified well drive that followed, it is 15.5 µs at `slow_cold`, the slowest corner. The tail was later raised to about 10 µA at typical (`xrb` l = 22 µm) for loop gain at the crossed corners, and `bias_settle` is now 10.6 µs at `slow_cold`. The note on the body bias at the crossed corners gives every crossing.

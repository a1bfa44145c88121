# Unequal forward bias and low loop gain near zero bias

## Failure

The first error amplifier of `body_bias` drove each well straight from the outputs of a symmetric OTA, one mirror sourcing and one sinking at the well node. With its mirrors at L = 0.5 µm, typical settled at 0.11 V on the p-well and 0.19 V on the n-well (scratch `.op` of the whole receiver, schematic). With L = 2 µm and the reference set for about 0.06 V, the split fell to 0.055 V and 0.084 V, but `bias_loop` then found only 0.03 dB of loop gain at 1 Hz at typical (`signoff sim signoff/receiver.toml bias_loop --corner typical`, schematic). Widening the output mirrors raised that gain to 5.5 dB and widened the split to 0.034 V and 0.088 V.

## Cause

Near zero forward bias, the device that pulls each well toward its own rail sits at a drain-source voltage of 50 to 80 mV, in triode. Its output conductance then swamps the 150 kΩ well load, so the amplifier has almost no gain at the well, and the small difference of two mismatched mirror currents sets where each well ends.

## Fix

The difference of the two halves' currents is now taken at a diode-loaded internal node, one for each well, and only its positive part is mirrored onto the well by a single current source (`xmpn` into `vbn`, `xmnp` out of `vbp`). Both well drivers stay in saturation at zero forward bias, and the 150 kΩ loads alone pull a well to its rail when the drive is off. The mirrors were lengthened to L = 4 µm so that channel-length modulation no longer splits the wells. Typical now settles at 0.053 V and 0.054 V with 15.5 dB of loop gain, and `fast_cold` at 0 V on both wells.

The rest drive that was added later for the hot crossings (see the note on the body bias at the crossed corners) has the same hazard. Its rectifier nodes copy the forward half at 1.25 times the other half, so it stays off near balance. With equal copies it turned on at typical and split the wells to 0.024 V and 0.075 V. Doubling the well drives for loop gain split them as well (0.020 V and 0.088 V at typical), because it doubles the mirror offsets at the wells.

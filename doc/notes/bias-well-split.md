# Unequal forward bias of the two wells

## Failure

With the error amplifier's current mirrors at L = 0.5 µm, typical settled at 0.11 V on the p-well and 0.19 V on the n-well (scratch `.op` of the whole receiver, schematic), although both wells are loaded by equal resistors from the same mirrored current.

## Cause

Near zero forward bias the mirror outputs that drive the wells sit close to the rails while their diode-connected inputs sit near mid-supply. Channel-length modulation then makes the mirrored currents differ by several percent, and at regulation the drive is the small difference of two such currents.

## Fix

The mirrors were lengthened to L = 2 µm. Typical now settles at 0.079 V and 0.118 V. The remaining split is a property of this output stage and is small against the 0.45 V to 0.67 V limits, where both wells meet their own junction clamps.

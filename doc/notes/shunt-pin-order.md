# Triode shunt with its gate and source swapped

## Symptom

Z_T, bandwidth and peaking did not move with `vtune`. At `fast_wcs_cold` on the schematic, `ac` gave 69.98 dBΩ with `vtune` forced to 1.0 V and to 1.32 V, and the same to four digits with the shunt drive of `body_bias` (1.05 V).

## Cause

The shunts were first written as `xmsh x xf vtune vss`. The kit's MOS subcircuits take their pins in the order drain, gate, source, body, so that line put the gate on `xf` and the source on `vtune`. The device then sat between `x` and the bias line with almost no gate-source voltage and never shunted the resistor.

## Fix

Write the shunt as `xmsh x vtune xf BODY`. A sweep of `vtune` in `ac` must move Z_T at every fast corner before any window is read from it.

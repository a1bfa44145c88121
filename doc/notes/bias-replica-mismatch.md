# Replica mismatch and typical power

## Failure

The replica inverter of `body_bias` and its copy into the sense resistor were single devices of 0.5 µm by 0.13 µm (NMOS) and 1.25 µm by 0.13 µm (PMOS). Over 30 mismatch samples at typical, a scratch `.op` of the whole receiver gave a static supply power of 10.38 mW mean and 1.30 mW sigma (9.03 to 15.45 mW), with the p-well's forward bias between 0 and 0.23 V. The power limit of the specification is 12 mW at typical, and the plan holds typical power within it at 3 sigma over 30 samples.

## Cause

The well loop holds the replica's current, so any error in the sensed current moves the well bias of the whole chain. The kit gives the NMOS unit a threshold sigma of 3.9 mV·µm over the square root of its area, about 15 mV for 0.5 µm by 0.13 µm, and a copy that is off by 15 mV reads the replica current about 16 % wrong. The chain's power rises about 19 mW for each volt of forward bias at typical, so one sigma of the copy alone is worth more than 1 mW.

## Fix

The replica is now four unit inverters and the copy three PMOS units, each in its own instance, so that their draws average. A PMOS unit of 1.25 µm by 0.13 µm has a threshold sigma of about 5.5 mV, about a third of the NMOS unit's, and its copy current flows into the sense resistor to `vss` against a reference one PMOS source-gate drop above `vss`. The sense resistor was cut to a third (18 kΩ) for three units, and the reference now puts typical at about 0.02 V of forward bias.

| Scratch `.op` at typical, 30 samples | Mean (mW) | Sigma (mW) | Mean + 3 sigma (mW) | p-well bias range (V) |
|---|---|---|---|---|
| Single replica and copy | 10.38 | 1.30 | 14.27 | 0 to 0.23 |
| Four replica units, three PMOS copy units | 9.88 | 0.56 | 11.54 | 0 to 0.055 |
| Same, with every device of `body_bias` free of mismatch | 9.77 | 0.34 | 10.78 | 0.008 to 0.014 |

The last row sets the `mm_ok` parameter of the kit's devices to 0 in a scratch copy of `body_bias`. It shows that the chain's own mismatch spreads the static power by 0.34 mW, whatever the replica does. The replica's share fell from about 1.25 to about 0.44 mW. The `.op` power leaves out the switching share of the PRBS7 transient, which adds about 1.8 mW at typical (11.86 mW in the `eye` bench against 10.07 mW in the `.op` of the chain as it stood). Mean plus 3 sigma is therefore about 13.3 mW in the eye's terms, so 12 mW at 3 sigma is not met. A further halving of the replica's share costs about 90 µA of block current and still leaves the chain's own 1 mW at 3 sigma, so the remaining margin has to come from the chain's mean power.

The samples were run by a scratch script that runs the receiver's `.op` with the kit's mismatch libraries and seeds 1 to 30. The `eye` bench was not run over mismatch. Without mismatch, `signoff sim signoff/receiver.toml eye --corner typical --schematic --samples 0` gave 12.37 mW with this block and 12.70 mW with the landed block on the same chain (the chain with the first shunts, schematic), so the chain itself now sits above 12 mW at typical.

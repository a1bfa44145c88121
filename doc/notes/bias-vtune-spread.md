# Spread of vtune over mismatch

## Failure

With the tuned chain merged, `power_mismatch` read 12.30 mW at mean plus 3 sigma over 30 samples at typical, against 12 mW (`signoff sim signoff/receiver.toml offset --corner typical --schematic -j 2`). After the shunt reference was lengthened for the slow corners (note on slow settling of `vtune`) it read 12.54 mW, with `vtune` at 1.063 V mean and 85 mV sigma over the samples, and as low as 0.854 V.

## Cause

A fit of the 30 samples' power against `vtune` and both wells' forward bias gave -4.4 mW/V for `vtune` and 10.5 mW/V for the n-well, with 0.17 mW left over. `vtune` carried 0.37 mW of the 0.51 mW sigma and the n-well 0.27 mW. A lower `vtune` leaves the shunts further off, and the samples that asked for too much resistance sat near the shunts' turn-on, where the loop has little gain, so the spread ran mostly downwards.

A scratch `.op` of the receiver over the same seeds, with the kit's `mm_ok` set to 0 on one group of `body_bias` devices at a time, found the cause:

| Devices free of mismatch | `vtune` sigma (mV) | `vtune` mean (V) |
|---|---|---|
| none | 85.0 | 1.063 |
| shunt amplifier | 65.6 | 1.074 |
| replica current copies `xmtp` and `xmtc` | 26.7 | 1.098 |
| target current (`xmtv` and its OTA) | 73.3 | 1.074 |
| replica and reference resistors | 82.1 | 1.064 |
| replica shunts and `rb` holders | 100.7 | 1.060 |

The replica resistor and the reference each took the replica current from one PMOS unit of 1.25 µm by 0.13 µm (about 5.5 mV threshold sigma), so their ratio, which the loop holds, was off by several per cent at 1 sigma.

## Fix

Each copy is now four units in separate instances. Each replica segment is a CH1 feedback resistor at its own size (`rsil` 0.5 × 11 µm, `rppd` 0.5 × 1.32 µm) with the chain's 30 µm shunt, so that the voltages are as before at four times the current. The reference segment is scaled the same way, `xmtv` carries twice the target current (4 µm by 1 µm), and eight NMOS units hold `rb`. The block draws 245 µA at typical in place of 172 µA.

| `signoff sim signoff/receiver.toml offset --corner typical --schematic -j 2`, 30 samples | `vtune` mean / sigma | Power mean / sigma (mW) | Mean + 3 sigma (mW) |
|---|---|---|---|
| As merged | not read | not read | 12.30 |
| Shunt reference lengthened | 1.063 V / 85 mV | 11.00 / 0.51 | 12.54 |
| Four-unit copies and the well push | 1.119 V / 17.5 mV | 10.81 / 0.36 | 11.89 |

Every sample's `vtune` now lies between 1.072 and 1.143 V, inside the typical window. The n-well's forward bias is unchanged (29 mV mean, 25 mV sigma) and now carries most of the spread (10.2 mW/V in the new fit, about 0.26 mW at 1 sigma), so the row is met by 0.11 mW only. The next lever is the well loop's own replica, copy and sense resistor.

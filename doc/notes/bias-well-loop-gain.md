# Well loop gain at the slow, low-R, hot crossing

## Failure

After the replica was rebuilt from unit fingers with a PMOS copy into a sense resistor to `vss` (see the note on replica mismatch), `bias_loop` could no longer show a well-loop margin at `slow_bcs_hot` of `signoff/crossed.toml`. Moved to 0.25 V on the p-well, the loop had 3.2 to 3.4 dB at 1 Hz, below the 6 dB at which the bench tells a crossover from a limit. With the well amplifier steered fully off (300 µA into `sense`), the p-well fell to zero but the n-well stayed 0.113 V forward, and the bench then judged only the p-well.

## Cause

Two things draw on `vbp` at 100 °C, and one of them hid the other.

An `.op` of every current into `vbp` at `slow_bcs_hot`, with the amplifier steered off, gave the figures below. It ran on the bench's own operating-point deck (drawn cells extracted) with a 0 V source in series with each terminal on `vbp`. A positive current leaves `vbp`.

| Device | Current (µA) |
|---|---|
| `xrp`, the 150 kΩ load to `vdd` (96 kΩ at this corner) | -1.174 |
| `xpnp` of `body_bias`, the limit junction's vertical PNP (240 µm² emitter) | +0.513 |
| `xpnp` of `rx_afe`, the chain's vertical PNP (221 µm² emitter) | +0.435 |
| `xmnp`, the n-well driver | +0.269 |
| `xmpp`, the rest drive | -0.028 |
| `xmlp`, the limit junction | -0.005 |
| each copy unit `xmcp`, and every chain device | below 0.003 |

The two vertical PNPs take 0.95 µA from base to collector. In the kit's `pnpMPA` this current barely depends on the base voltage and grows steeply with temperature and emitter area: run alone with its base 0.35 V below its emitter and its collector at 0 V, the 240 µm² device gives 0.50 µA at 100 °C, 6 nA at 60 °C and 53 pA at 27 °C, and a 24 µm² device gives 4.1 nA at 100 °C. With the rest drive off, only the load holds `vbp`, and 0.95 µA in 96 kΩ is the 0.11 V that was seen.

The rest drive was off because the error amplifier could not steer. Its PMOS diode loads (4 µm by 4 µm) needed 0.80 V of source-gate drop at ss and 100 °C, which left `d1` and `d2` near 0.28 to 0.31 V. The tail sat at 0.28 V, so both input devices worked 30 to 40 mV from triode, and with `sense` pulled to 1.42 V `xma` still carried nearly half the tail. The rest drive's rectifier needs the forward half below 0.8 times the other, so it never turned on. At the point where the bench measured the moved loop, `d1` was 29 mV above the tail, and that lost transconductance is the missing loop gain. The NMOS copy of the landed design gave 6.9 dB because its reference and amplifier sat higher. A cold corner keeps more headroom because the reference (a PMOS source-gate drop) rises faster with cold than the diodes' drop.

At the moved point the n-well also sits about 0.1 V more forward than the p-well, because the PNPs' 0.95 µA helps its driver. Its forward junctions then load it more, so it contributes less loop gain than the p-well.

## Fix

Every PMOS of the amplifier whose gate is `d1` or `d2` is four times wider at the same length (the diodes, the mirror copies and the well and rest copies, 16, 10 and 8 µm), which keeps every ratio. The diodes' drop falls by 0.18 to 0.22 V. At `slow_bcs_hot`, with the whole tail in `xma`, its drain now sits 151 mV above the tail against 26 mV before. `bias_loop` now moves the well loop on the more forward of the two wells, reports both, and fails where either well stays more than 0.05 V forward with the amplifier steered off.

| `slow_bcs_hot`, `signoff sim signoff/crossed.toml bias_loop --corner slow_bcs_hot --samples 0` | Landed block | Wider amplifier loads |
|---|---|---|
| Wells with the amplifier steered off, p-well / n-well (V) | 0.001 / 0.113 | 0 / 0.012 |
| Rest drive `xmpp` (µA) | 0.03 | carries the PNPs' current |
| Well loop gain at 1 Hz, moved (dB) | 3.2 | 9.8 |
| Well loop margin, moved (deg) | none | 109.3 |

The moved loop is measured with the n-well at 0.248 V and the p-well at 0.119 V. The attempts recorded before the cause was found (tail current, well loads, a cascode on the copy, wider drivers, an NMOS copy) each moved the gain by 1 to 3.5 dB without turning the rest drive on.

The amplifier now delivers its whole tail at the junction limit, so the hot corners stop higher than before: 0.438 and 0.415 V (p-well and n-well) at `slow_hot` against 0.420 and 0.403 V, and 0.476 and 0.468 V at `slow_bcs_hot` against 0.432 and 0.423 V (scratch `.op` of the receiver with the bench's extracted cells). At `slow_bcs_hot` the chain's own body current rises from 0.58 to 2.2 µA in the p-wells and from about 1.2 to 3.3 µA in the n-wells, inside the plan's 5 µA. The cold corners move by less than 3 mV.

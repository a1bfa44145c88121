# AVCF margin with the cancellation loop held

The AVCF loop of the signal TIA half is broken at the MN1 and MP1 gates (`xtia.xsig:out:xmn1.1,xmp1.1`). The cancellation loop also runs through that half, because MCAN feeds `pd`, which is the input node `in` of the signal half. With the cancellation loop closed, the break therefore measures both loops at once. `tia_loop` holds the cancellation loop open at AC while it measures the AVCF loop, in the same way as the G_m3 loop is measured with its outer loops held (see "Bode margin of a nested loop").

## Failure

A full sign-off run stopped `tia_loop` at `fast_cold` with "avcf: phase reaches 204 deg at 9.45e+06 Hz with 37.9 dB of gain, so no Bode margin applies".

## Cause

With the cancellation loop closed, that loop removes the DC part of the AVCF loop gain. The AVCF break read -39.3 dB at 1 Hz at typical and -53.7 dB at `fast_cold`, against +16.0 dB and +22.6 dB with the hold. The gain then rises through unity near the cancellation crossover and carries that loop's phase. At `fast_cold` the cancellation loop has 53 dB of DC gain and crosses over at 1.39 MHz, so the combined phase passes 180 degrees at 9.45 MHz while the gain is still 37.9 dB. Neither loop is at fault. Each has its own margin when it is measured alone.

## Fix

A hold clause can now name its own instance path, counted from `rx_afe` like the break's path:

| Clause | Held terminals |
|---|---|
| `@HOLD_NET:TERMINALS` | in the subcircuit of the break, as before |
| `@HOLD_PATH:HOLD_NET:TERMINALS` | in the instance at HOLD_PATH |
| `@:HOLD_NET:TERMINALS` | at the `rx_afe` level |

The `tia_loop` command holds the MCAN gate at the `rx_afe` level:

```
python3 measure/loop_gain.py avcf=xtia.xsig:out:xmn1.1,xmp1.1@:vcan:xtia.1 gm3=xtia.xsig:out:xrfb.0@in:xmn2.1,xmp2.1
```

`@xtia:vcan:xmcan.1` holds the same gate one level down. Where the hold path leaves the break's path, the script copies the subcircuits of the hold path as well, so the product cells are never changed. `vcan` is a high-impedance node (the integrator output on 4.4 pF), so the 1 H of the hold shorts it at AC and nothing of the cancellation loop leaks into the lowest points. The AVCF gain at `fast_cold` is flat at 22.6 dB from 1 Hz to 1 MHz.

The hold does not move the operating point. An `.op` of the AVCF deck with and without the hold gave the same 323 node voltages and branch currents within 0.5 nV, at typical and at `fast_cold`. For example, `pd` was 0.620829284 V at typical and 0.68791288 V at `fast_cold`.

## Latched operating point

A hold keeps whatever operating point the held loop sets, including a latched one. At `slow_cold` the cancellation loop has -48.5 dB of gain of the wrong sign, and `pd` sits at 0.21 V while the replica input sits at 0.55 V. The AVCF break still read 86.8 degrees there, and the G_m3 break 82.6 degrees.

Before it measures any loop, the script therefore breaks each held loop at its hold terminals and reads its gain at the lowest frequency of the sweep. If any held loop has the wrong sign, every loop of the run shares that latched operating point, so every margin is set to -180 degrees with no crossover. The log keeps the margins that were read. A held loop of the right sign below unity gain does not change the figures. The cancellation loop at `slow_hot` (-12.1 dB) is such a loop. Note that the check runs only for a loop with a hold clause, so `tia_loop` is protected only by the command above.

## Results

The run was `signoff sim signoff/receiver.toml tia_loop cancel_loop stage_loop --corner typical,slow_hot,slow_cold,fast_cold -j 2` on a scratch copy of the project with the command above. All four blocks were on the schematic, with the CH2 feedback resistor at 890 Ω. Margins are in degrees and crossovers in GHz.

| Corner | Held cancellation loop at 1 Hz | AVCF margin (crossover) | G_m3 margin (crossover) | `phase_margin` |
|---|---|---|---|---|
| typical | 38.0 dB | 73.4 (1.43) | 73.2 (4.60) | 73.16 |
| slow_hot | -12.1 dB | 99.3 (0.42) | 76.4 (3.22) | 76.39 |
| slow_cold | -48.5 dB, wrong sign | -180 (86.8 read) | -180 (82.6 read) | -180.00 |
| fast_cold | 53.1 dB | 45.0 (3.63) | 73.5 (5.97) | 44.97 |

At `fast_cold` the AVCF margin is 0.03 degrees short of the 45 degree limit. That figure belongs to the AVCF loop itself, because the cancellation loop has no gain left at 3.6 GHz. The unheld curve from the failing run crosses unity at 3.56 GHz with 46 degrees, but its earlier pass through 180 degrees leaves that reading without meaning.

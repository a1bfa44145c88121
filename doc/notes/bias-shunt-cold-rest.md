# Shunt rest at slow_cold

## Failure

With the shunt target current set by `rhigh`, `slow_cold` regulated with its shunts hard on, and its supply ripple rose above the untuned chain's. The landed design's full `signoff run signoff/receiver.toml` (drawn cells extracted) gave `ripple_in` of 9.45 µA there, set by the high level (220 µA) at 1 GHz, against 8.33 µA for the untuned chain and 5.14 µA for revision 2. The same run gave 64.1 dBΩ and a 168 mV eye at `slow_cold`.

## Cause

The loop compares the replica's drop with the drop across `xrtd` plus one untrimmed segment. The current in `xrtd` comes from the reference drop over `rhigh`, which falls about 2300 ppm/K, so at 0 °C that current is about 22 % below its value at 100 °C while the replica's `rsil` and `rppd` hardly move. Against the replica, `slow_cold` therefore asks for the most trim of all corners.

A scratch `.op` of `rx_afe` at the mean photocurrent (the netlist of the `bias_loop` bench, drawn cells extracted) gave:

| Corner | `vtune` (V) | `vdd` − `vtune` (V) | Target drop (mV) | Replica drop, shunts off (mV) | Target over shunts off |
|---|---|---|---|---|---|
| `slow_hot` | 0.999 | 0.081 | 111.4 | 117.0 | 0.95 |
| `slow_cold` | 1.067 | 0.013 | 85.0 | 101.4 | 0.84 |

The target drop is `tr` − `rb` with the loop closed. The shunt-off drop is `ra` − `rb` with `xrtd` lengthened to 200 µm, so that no corner can reach its target. The current in `xrtd` (the `rhigh` copy less the pull) was 3.89 µA at `slow_cold` and 5.39 µA at `slow_hot`.

The `ripple` bench on the same scratch copy with the shunts held off gave 6.24 µA at `slow_cold` (`signoff sim signoff/receiver.toml ripple --corner slow_cold --samples 0`, drawn cells extracted). The high level fell from 8.58 and 9.45 µA to 2.45 and 1.32 µA (100 MHz, 1 GHz), and the low level (5.39, 6.24 µA) then sets the figure. The rise therefore comes from the shunts driven hard on, and only at the high level. No run separated the signal half's shunts from the replica's.

## Fix

The block raises the target where the p-well sits far forward: a thick-oxide NMOS with its gate on `vbn` (`xmpg`, 64 µm by 1 µm) fed a 1:1 PMOS mirror into `tr` (`xmpgd`, `xmpgm`, 2 µm by 2 µm). At the cold junction limit (`vbn` 0.678 V at `slow_cold`) it conducts several microamperes, and at the hot one (0.438 V at `slow_hot`) its threshold keeps it nearly off. At `typical` and at the fast corners the p-well sits at 0.011 V or less, so the device carries no current there and their rest does not move. The same scratch `.op` gave:

| Corner | `vtune` (V) | `vdd` − `vtune` (V) | `ra` − `tr` (mV) | Shunt loop |
|---|---|---|---|---|
| `typical` | 1.118 | 0.082 | −1.2 | regulates |
| `slow_hot` | 0.977 | 0.103 | −2.9 | see below |
| `slow_cold` | 0.720 | 0.360 | −53.9 | sink limit, shunts off |
| `fast_cold` | 1.263 | 0.057 | 0.3 | regulates |
| `slow_bcs_cold` | 0.735 | 0.345 | −89.2 | sink limit, shunts off |
| `slow_bcs_hot` | 0.731 | 0.349 | −34.5 | sink limit, shunts off |
| `fast_wcs_cold` | 1.291 | 0.029 | 1.7 | regulates |
| `fast_wcs_hot` | 1.279 | 0.041 | 3.4 | regulates |

`signoff sim signoff/receiver.toml ac ripple bias_loop startup eye --corner slow_cold,slow_hot --samples 0 -j 2` on that copy (drawn cells extracted) gave:

| Corner | `ripple_in` (µA) | Z_T (dBΩ) | Bandwidth (GHz) | Peaking (dB) | Eye (mV) | `bias_settle` (µs) | Shunt loop in `bias_loop` |
|---|---|---|---|---|---|---|---|
| `slow_hot` | 5.05 | 67.54 | 3.33 | 0.36 | 206.8 | 9.7 | sink limit, 0.962 of its shunt-off resistance |
| `slow_cold` | 6.22 | 73.33 | 3.54 | 0.53 | 491.3 | 16.4 | sink limit, shunts off, margin 101.9 deg |

`slow_cold`'s ripple falls from 9.45 to 6.22 µA, below the untuned chain's 8.33 µA but above revision 2's 5.14 µA, and its eye grows from 168 to 491 mV. The trial still fails the rule that a shunt never rests just on: `slow_hot` no longer regulates and rests partly on.

The width is set by start-up. At `slow_cold` the p-well reaches its limit only about 11.5 µs after the ramp, and only then does the push take `u` from its regulating level to the sink limit, at the amplifier's slew rate (about 0.1 V/µs on `xcu`). The `startup` deck of `slow_cold`, rerun by hand with only the width changed, gave:

| `xmpg` width | `ra` − `tr` at `slow_cold` (mV) | `vdd` − `vtune` at `slow_hot` (V) | `bias_settle` at `slow_cold` (µs) | Shunt loop at `slow_hot` |
|---|---|---|---|---|
| 32 µm | −24.0 | 0.092 | 24.3 | regulates, 6.7 dB |
| 48 µm | −39.5 | 0.097 | 18.4 | not run |
| 64 µm | −53.9 | 0.103 | 16.4 | sink limit, 0.962 |

The 32 µm row comes from `signoff sim signoff/receiver.toml ac ripple bias_loop startup --corner typical,slow_hot,slow_cold,fast_cold --samples 0 -j 2`, which also gave `ripple_in` of 5.32, 5.16, 6.20 and 3.65 µA at `typical`, `slow_hot`, `slow_cold` and `fast_cold`, and Z_T of 68.46, 66.88, 73.33 and 72.94 dBΩ.

The same copy with the pull `xmpull` widened from 0.4 to 0.5 µm brings `slow_hot` back towards its landed rest (0.089 V below `vdd` in the scratch `.op`, against 0.081 V landed). `signoff sim signoff/receiver.toml bias_loop startup --corner slow_hot,slow_cold --samples 0 -j 1` and `signoff sim signoff/crossed.toml startup --corner slow_bcs_cold --samples 0 -j 1` on it gave:

| Corner | `vtune` (V) | Shunt loop | Shunt margin (deg) | `bias_settle` (µs) | `settle` (µs) |
|---|---|---|---|---|---|
| `slow_hot` | 0.991 | regulates, 7.1 dB | 114.6 | 9.2 | 11.4 |
| `slow_cold` | 0.720 | sink limit, shunts off | 101.2 | 17.2 | 10.0 |
| `slow_bcs_cold` | 0.735 | sink limit, shunts off | not run | 7.3 | 8.0 |

`signoff sim signoff/receiver.toml ac ripple --corner slow_hot,slow_cold --samples 0 -j 2` on the same copy gave `ripple_in` of 5.21 µA at `slow_hot` and 6.22 µA at `slow_cold`, and 66.67 dBΩ, 3.32 GHz and 0.29 dB at `slow_hot` and 73.33 dBΩ, 3.54 GHz and 0.53 dB at `slow_cold`.

## Result

The block carries the 64 µm push with the 0.5 µm pull. `bash .ci/run` on a fresh clone of commit 21cc66f, with `signoff run signoff/receiver.toml` and `signoff run signoff/crossed.toml` and the drawn cells extracted, met every row but the two out-of-reach ripple rows:

| Corner | `ripple_in` (µA) | Z_T (dBΩ) | Bandwidth (GHz) | Eye (mV) | TIA margin (deg) | Bias margin (deg) | `bias_settle` (µs) |
|---|---|---|---|---|---|---|---|
| `typical` | 5.33 | 68.4 | 4.20 | 273 | 52.7 | 96.7 | 2.7 |
| `slow_hot` | 5.21 | 66.7 | 3.32 | 192 | 55.5 | 102.6 | 9.2 |
| `slow_cold` | 6.22 | 73.3 | 3.54 | 491 | 48.4 | 101.2 | 17.2 |
| `fast_cold` | 3.65 | 72.9 | 6.18 | 593 | 58.4 | 65.2 | 2.6 |
| `slow_bcs_cold` | not run | 65.7 | 3.63 | 325 | 54.1 | 109.4 | 7.3 |
| `slow_bcs_hot` | not run | 64.0 | 3.46 | 226 | 55.1 | 105.0 | 10.6 |
| `fast_wcs_cold` | not run | 76.2 | 4.83 | 733 | 63.6 | 64.5 | 4.8 |
| `fast_wcs_hot` | not run | 79.3 | 5.07 | 788 | 60.0 | 82.8 | 4.0 |

`slow_cold`'s ripple falls from 9.45 to 6.22 µA, below the untuned chain's 8.33 µA and still above revision 2's 5.14 µA, where the low level now sets it. Its TIA margin falls to 48.4°, because R_FB is at its largest with the shunt off, and `bias_settle` there is 17.2 µs against the 20 µs limit. The typical power over 30 mismatch samples is 11.65 mW at 3σ.

## Alternatives

- A target resistor that follows the resistor corner without `rhigh`'s temperature coefficient. In `rhigh` and `rppd` the corner and the coefficient come together (25 % and −2300 ppm/K against 10 % and 170 ppm/K), so a mix that loses the coefficient also loses the corner. Cancelling the coefficient with `rsil` (3100 ppm/K) needs about 43 % of the resistance in `rsil`, about 66 kΩ or 4.7 mm at 0.5 µm. By an estimate from the operating points above, a target current with no temperature coefficient would take the ratio of the `xrtd` current at `slow_cold` to that at `slow_hot` from 0.72 to only about 0.9, while a rest with the shunts off at `slow_cold` and an unchanged `slow_hot` need about 1.07.
- A PMOS with its gate on `vbp`, which reaches its limit within about 4 µs. Its selectivity is poorer: a thick-oxide PMOS of 128 µm by 1 µm raised the target by 18 mV at `slow_cold` and 3.4 mV at `slow_hot` (scratch `.op`), too little at the cold corner for what it costs at the hot one.
- A thin-oxide NMOS on `vbn` (0.3 µm by 4 µm) put `slow_cold` at the sink limit with a 10 mV margin, but moved `slow_hot` from 0.081 to 0.116 V below `vdd` (scratch `.op`).

# Shunt loop gain near the supply

## Failure

The first shunt loop drove `vtune` straight from a symmetric OTA with mirror outputs. It had no usable loop gain at `typical` and at the slow corners. `bias_loop` read -30 to -54 dB at 1 Hz with the chain's first shunts (2 and 4 µm, body on `vss`), and 0.6 dB at typical even with every shunt 32 times wider in a scratch copy, where the loop also gave a margin of only 20 deg at typical once it was moved into range. `startup.bias_settle` read 19.6 µs at `slow_cold` because `vtune` crept towards `vdd` for most of the window.

## Cause

A triode NMOS shunt whose source sits at the inverter threshold (0.56 to 0.69 V over the corners) conducts only within about 0.1 V of `vdd`. A scratch `.op` of one 2 µm by 0.13 µm finger with its source at 0.62 V and its body on `vss` gave 44, 15 and 6.7 kΩ at `vtune` of 1.10, 1.15 and 1.20 V at typical, and 21 kΩ at 1.20 V at `slow_cold`, above that corner's 1.08 V supply. There a PMOS mirror output works in triode, so the OTA's gain collapses just where the shunt starts to act. The chain's shunts were also drawn with their gate on `xf` and their source on `vtune`.

## Fix

- The chain moved its shunts' bodies to `vbn`, widened them and changed the x segment to rppd. The replica copies that version.
- `vtune` now hangs from `vdd` on 120 kΩ, and a degenerated NMOS sink driven by the amplifier's output `u` sets how far below `vdd` it sits. A resistor keeps its gain at any distance from the rail, and with `u` steady `vtune` follows `vdd`, as the bypass to `vdd` asks.
- The dominant pole moved from `vtune` to `u` (8 pF to `vss`), with the amplifier's tail at about 1.6 µA and the level stage's gain held near 1 by 120 kΩ of degeneration, so that the pole of `vtune` (1 pF with 120 kΩ, about 1.2 MHz) stays above the crossover at `fast_cold`.
- The sink is limited by `xmlim` (0.85 µm, about 4 µA at typical), so with the shunts off `vtune` rests well below `vdd` instead of being pulled towards `vss` on the loop's small error. Revision 2 narrowed it to 0.35 µm (about 1.6 µA), which rested every slow corner with the shunts just on, and it is 0.85 µm again since the note on the rest of the shunt loop at the slow corners, where `vtune` rests about 0.33 V below `vdd` at the slow, low-R crossings.
- `u` is tied to the tail bias `nb` while the power-up clamp holds `vtune` at `vss`, so `vtune` leaves the clamp at its off level. A precharge of `u` to `vdd` left it slewing for over 20 µs.
- `bias_loop` breaks the shunt loop at the level stage's gate and moves it with current into `u`. Current into `vtune` pushed it past `vdd` with the amplifier at its rail.

| Step (scratch chain with the shunts of the chain's second version) | Shunt margin, typical / `fast_cold` (deg) | `bias_settle`, worst corner (µs) |
|---|---|---|
| OTA into `vtune`, shunts 32 times the first ones | no margin (0.6 dB) / 63.1 | 19.6 at `slow_cold` |
| Level stage from 240 kΩ, 4 pF at `u` | 41.0 / 25.8 | not run |
| 8 pF at `u`, tail 0.6 µA | 91.8 / 67.0 | 30 at `slow_cold` |
| Sink limit, `u` precharged to `vdd` | 94.7 / 70.7 | 30 at `typical`, `slow_hot` and `slow_cold` |
| `u` tied to `nb` during the clamp | not run | 30 at `slow_hot` and `slow_bcs_hot` |
| Degenerated sink, 120 kΩ, tail 1.6 µA | 100.9 / 71.6 | 30 at `slow_cold` |

## Result

The committed block on a scratch copy of the chain with the chain's second shunt sizes and pins (TIA shunt 16 µm, body on `vbn`), from `signoff sim CONFIG startup bias_loop --corner C --schematic --samples 0 -j 2` with that copy's configuration. The vtune window is the one that the chain's third sizing gives for its own figures.

| Corner | `vtune` (V) | Window (V) | Shunt margin, alone / with the well loop (deg) | Well margin (deg) | `bias_settle` (µs) | `settle` (µs) |
|---|---|---|---|---|---|---|
| `typical` | 1.115 | 1.00 to 1.15 | 102.4 / 102.4 | 100.5 | 2.3 | 6.6 |
| `slow_hot` | 0.973 | 0 to 0.98 | 107.8 / 107.8, moved | 119.5, moved | 15.1 | 12.8 |
| `slow_cold` | 0.854 | 0 to 1.04 | 105.0 / 105.0, moved | 104.0, moved | 30 | 9.6 |
| `fast_cold` | 1.273 | 1.22 to 1.248 | 71.6 / 71.6 | 84.9, moved | 2.6 | 3.9 |
| `slow_bcs_cold` | 0.744 | 0 to 0.97 | shunts can't act | 116.9, moved | 7.4 | 8.4 |
| `slow_bcs_hot` | 0.751 | 0 to 0.87 | not reached | no margin (3.4 dB) | 21.2 | 12.5 |
| `fast_wcs_cold` | 1.287 | 1.24 to 1.32 | 68.4 / 68.4 | 84.3, moved | 4.5 | 5.2 |
| `fast_wcs_hot` | 1.287 | 1.245 to 1.32 | 97.5 / 97.5 | 89.1, moved | 3.7 | 5.0 |

The two loops share no actuator and the shunt loop does not feed the wells, so each margin is the same alone and with the other loop closed.

## Open

- At `slow_cold` the loop regulated at the edge of the shunts' conduction, where the replica barely moves with `vtune`, so `bias_settle` read the whole 30 µs window. The note on slow settling of `vtune` gives the cause and the fix (12.0 µs there now).
- `fast_cold` sits about 24 mV above its window (1.272 V against 1.22 to 1.248 V). A reference with a larger share that follows the replica current lowers `fast_cold` but raises `slow_hot` out of its window (scratch `.op` runs with the unshunted reference segment at 1.5 and 2 times its length gave 1.256 and 1.239 V at `fast_cold` against 1.009 and 1.030 V at `slow_hot`). A longer target-current resistor lowers it by only 4 mV for each 10 mV at typical.
- The spread of `vtune` over mismatch (58 mV at 1 sigma in a scratch `.op`) is covered in the note on `vtune` spread (17.5 mV now).

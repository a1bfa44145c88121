# Slow settling of vtune at the slow corners

## Failure

After the shunts were drawn in isolated p-wells, `startup.bias_settle` read the whole 30 µs window at `slow_cold` (`vtune` 0.854 V at its operating point, still 0.8275 V at 30 µs) and 21.2 µs at `slow_bcs_hot`, against 20 µs (`signoff sim signoff/receiver.toml startup --corner slow_cold --schematic --samples 0`, and `signoff/crossed.toml` for the crossing). `slow_hot` read 15.1 µs.

## Cause

At the slow corners the shunt reference asked for a resistance only a few millivolts above what the replica gives with its shunts off (`tune_demand` of -7 mV at `slow_cold`, -3 mV at `slow_hot`, -17 mV at `slow_bcs_hot`). With the shunts off the replica does not move with `vtune`, so the shunt loop has no gain there. `vtune` then rests where the amplifier's own finite gain puts `u` for that small input, short of the sink limit, and it gets there with the time constant of `u` (8 pF on the amplifier's output resistance, tens of µs). A scratch copy of the `startup` deck that printed `vtune`, `u` and `ra - tr` showed `ra - tr` fixed at -6.96 mV from 12.5 µs on at `slow_cold` while `u` crept from 0.79 to 0.70 V. At `slow_bcs_hot` `vtune` also left the clamp near 1.0 V, because `u` starts at `nb`, which there opens the level stage only partly.

## Fix

- A quarter copy of the p-well's forward drive (`xmpush`, gate on `down`) sources current into `tr`. Where the wells sit at their forward limit, which is every slow corner, this raises `tr` by about 20 mV, so the amplifier drives `u` to its top and `vtune` rests at the sink limit. Near balance the copy carries only the well's leakage, so typical and the fast corners keep their set point. The well loop feeds the shunt loop this way, but the shunt loop does not feed the wells, so no new loop is formed.
- The target-current resistor `xrtd` was set for a typical `vtune` near 1.12 V with the push in place (16.5 µm in the rebuilt replica of the note on `vtune` spread).
- Lengthening `xrtd` alone was tried first. It trades the slow corners against typical, because typical also sits near the shunts' turn-on. Scratch runs of the old replica gave the following (`bias_settle` in µs, `vtune` in V):

| `xrtd` (old replica) | Typical `vtune` | `slow_cold` | `slow_hot` | `slow_bcs_hot` |
|---|---|---|---|---|
| 55 µm, as merged | 1.115 | 30 | 15.1 | 21.2 |
| 58 µm | 1.096 | 11.4 | 10.9 | 15.2 |
| 61 µm | 1.068 | 11.4 | 14.2 | not run |
| 70 µm | 0.826, shunts off, 30 µs | 11.4 | 30 | 7.9 |

With the rebuilt replica and no push, 17.5 µm gave 26.5 µs at `slow_cold` and 19 µm gave 30 µs at `slow_hot`, so no single length held every slow corner.

- A precharge of `u` from `vdd` through the clamp's NMOS (in place of `nb`) was also tried. `u` still started near 0.34 V at `slow_bcs_hot`, and `slow_cold` rose to 23.7 µs, so it was dropped.

The push moves the shunt loop's operating point at the slow corners by more than the 0.5 µA into `u` with which `bias_loop` moved it into range, so that bench stopped at `slow_cold` ("the moved loop has 1.2 dB at 1 Hz"). The bench now moves it over -2 to 2 µA, which still cuts the level stage off at the low end.

## Result

`signoff sim signoff/receiver.toml startup bias_loop --corner typical,slow_hot,slow_cold,fast_cold --schematic --samples 0 -j 2` and `signoff sim signoff/crossed.toml startup bias_loop --corner slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot --schematic --samples 0 -j 2`:

| Corner | `vtune` (V) | Window (V) | `bias_settle` (µs) | `settle` (µs) | Shunt margin (deg) | Well margin (deg) |
|---|---|---|---|---|---|---|
| `typical` | 1.121 | 1.00 to 1.15 | 2.4 | 6.8 | 96.6 | 100.7 |
| `slow_hot` | 0.857 | 0 to 0.98 | 11.4 | 11.5 | 103.5, moved | 120.3, moved |
| `slow_cold` | 0.728 | 0 to 1.04 | 12.0 | 9.6 | 100.2, moved | 104.2, moved |
| `fast_cold` | 1.272 | 1.22 to 1.248 | 2.7 | 3.9 | 65.3 | 85.0, moved |
| `slow_bcs_cold` | 0.739 | 0 to 0.97 | 7.3 | 8.4 | 103.8, moved | 117.3, moved |
| `slow_bcs_hot` | 0.734 | 0 to 0.87 | 8.9 | 11.5 | not reached | no margin (3.4 dB) |
| `fast_wcs_cold` | 1.285 | 1.24 to 1.32 | 4.6 | 5.2 | 62.1 | 84.3, moved |
| `fast_wcs_hot` | 1.284 | 1.245 to 1.32 | 4.0 | 5.0 | 87.3 | 89.3, moved |

The shunt margins at `fast_cold` and `fast_wcs_cold` fell from 69.9 and 66.1 deg, because the rebuilt replica raised the shunt loop's gain there by about 1.3 dB. `fast_wcs_hot` rests 1 mV below 1.285 V, where that crossing's transimpedance reaches the 74.2 dBΩ that holds the spread, against 1.287 V before. `fast_cold` is still 24 mV above its window.

At typical, `signoff sim signoff/receiver.toml ac ripple offset eye startup tia_loop stage_loop cancel_loop bias_loop --corner typical --schematic --samples 0 -j 2` gave the same rows as the merged block except for these:

| Row at typical | Merged block | This block |
|---|---|---|
| Transimpedance (dBΩ) | 65.63 | 65.01 |
| Bandwidth (GHz) | 4.22 | 4.20 |
| Eye (mV) | 207.7 | 197.9 |
| Eye power (mW) | 10.46 | 10.48 |
| Supply ripple (µA) | 5.68 | 5.92 |
| Bias loop margin (deg) | 100.5 | 96.6 |

The higher ripple follows the higher `vtune` (1.121 against 1.115 V), because the ripple rises steeply towards the top of the typical window. The ripple row was already missed.

## Later change

The push held the slow corners at the sink limit with every shunt just on, where the shunts compressed the large signal. It was replaced by a pull of the opposite sign, with the target current in `rhigh` and the sink device back at 0.85 µm (note on the rest of the shunt loop). The high-R slow corners now regulate with the shunts on, and the low-R slow crossings rest 22 to 35 mV below their turn-on with every shunt off, far enough from it that `vtune` does not creep.

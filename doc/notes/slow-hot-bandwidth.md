# Bandwidth at slow_hot with the shunts off

## Failure

Once the shunt loop rested the slow corners at its sink limit, with every shunt off, `signoff run signoff/receiver.toml --release` gave 2.97 GHz at `slow_hot` (67.8 dBΩ) on the extracted cells, against the specification's 3 GHz. The same chain gave 3.07 GHz before, when the loop let `vtune` sit near 0.97 V there.

## Cause

At `slow_hot` the wells sit at their junction limit and the bandwidth is set by the inverters' g_m against the feedback resistors. With the shunts fully off each R_F is at its largest, 1.15 times the untuned value, and the gain that this buys is paid for in bandwidth. The sink limit of the level stage (`xmlim`, 0.85 µm) put `vtune` about 0.22 V below `vdd`, where no shunt conducts.

## Fix

`xmlim` is 0.35 µm, so the level stage can pull `vtune` only about 0.15 V below `vdd` and every shunt stays just on at the slow corners, as the plan intends where the resistors are high. `signoff sim signoff/receiver.toml ac --corner slow_hot,typical --samples 0` and `signoff sim signoff/crossed.toml ac --corner slow_bcs_hot,slow_bcs_cold --samples 0`, on copies of the project that differed only in that width, gave:

| `xmlim` width (µm) | `slow_hot` bandwidth (GHz) | `slow_hot` Z_T (dBΩ) | `slow_bcs_hot` Z_T (dBΩ) | `slow_bcs_hot` bandwidth (GHz) |
|---|---|---|---|---|
| 0.85 | 2.97 | 67.8 | 59.7 | 2.97 |
| 0.55 | 2.98 | 67.6 | 59.6 | 2.97 |
| 0.45 | 2.99 | 67.3 | 59.3 | 2.98 |
| 0.35 | 3.02 | 66.6 | 58.6 | 2.99 |
| 0.27 | 3.06 | 65.4 | 57.4 | 3.00 |
| 0.20 | 3.07 | 63.7 | 55.6 | 2.98 |

The shunt trades the slow corners' gain for little bandwidth, and the slow, low-R, hot crossing, whose transimpedance is the lowest of all, pays first. 0.35 µm keeps both the `slow_hot` bandwidth and that crossing's transimpedance above their limits, each with a thin margin. Typical, where the loop regulates well inside its range, moved by 0.1 dB. With 0.35 µm, `slow_hot` and `slow_cold` settle in 10.2 and 11.7 µs (`bias_settle`) and give eyes of 181 and 286 mV, and the typical power over 30 mismatch samples stays at 11.89 mW at 3σ.

## Later change

The chain now carries its own margin at both slow, hot corners, whatever the shunts' rest (note on the bandwidth margin at the slow, hot corners). With narrower shunts in CH1 and CH2, a longer p+ part of R_FB and more buffer gain, `slow_hot` gives 3.26 GHz with this rest and 3.24 GHz with `xmlim` at 0.85 µm, and `slow_bcs_hot` 3.25 GHz with 60.6 and 61.4 dBΩ, on the extracted cells.

The rest itself has changed since. `xmlim` is 0.85 µm again, and the shunt loop's target now follows the resistor corner, so `slow_hot` regulates with its shunts well on and the slow, low-R crossings rest with every shunt off (note on the rest of the shunt loop at the slow corners). The figures of the combined design are in the README.

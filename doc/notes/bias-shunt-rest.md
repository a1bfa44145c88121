# Rest of the shunt loop at the slow corners

## Failure

At every slow corner and slow crossing the shunt loop sat at its sink limit, with `vtune` 0.924 to 0.938 V and every shunt just on. The drop that set that rest was the sink current times the level stage's load, both from `rhigh`, so `slow_hot` (high R) and `slow_bcs_hot` (low R) rested alike. At `slow_bcs_hot` the PRBS7 eye was 97 mV against 110 mV.

## Cause

A triode shunt just above threshold changes its conductance with the signal at `x`, so it compresses the large signal. The `eye` and `ac` benches at `slow_bcs_hot` (`signoff sim signoff/crossed.toml eye ac --corner slow_bcs_hot --samples 0`, drawn cells extracted) on copies of the landed design that differed only in the sink device show it:

| Rest (sink device `xmlim`) | `vtune` (V) | Z_T (dBΩ) | Bandwidth (GHz) | Mean levels apart (mV) | Z_T × 200 µA (mV) | Ratio | Eye (mV) |
|---|---|---|---|---|---|---|---|
| Just on (0.35 µm, landed) | 0.924 | 58.64 | 2.99 | 112.5 | 171.1 | 0.66 | 96.9 |
| Off (0.85 µm) | 0.734 | 59.72 | 2.97 | 160.2 | 193.7 | 0.83 | 145.6 |
| Fully on (0.13 µm by 40 µm) | 1.077 | 43.57 | 2.31 | 24.6 | 30.2 | 0.81 | 19.6 |

The mean levels are those of the `eye` record at the latency that the eye bench found. The shunts off and fully on both keep 0.81 to 0.83 of the small-signal swing, which is the main cursor and the chain's ordinary limiting, but the rest just on keeps only 0.66. The compression comes from the shunt just above threshold, not from the shunt as such.

The rest was blind to the resistor corner because the loop's target could not be reached at any slow corner. The target drop at `tr` was V_SG over `rppd` (in `xrv`) times `rppd` (in `xrtd`), which does not move with the resistor corner, and the push from the well drive raised it further wherever the wells sat at their limit.

## Fix

- The target current flows in `rhigh` (`xrv`, 0.5 µm by 57.4 µm, the same resistance at typical), so the target drop falls by about 12 % at the high-R corners and rises by about 20 % at the low-R ones. The high-R slow corners now ask for shunt and the low-R ones for none.
- The push into `tr` became a pull out of it (`xmpull`, a fifth of the n-well's forward drive, 0.4 µm by 4 µm), so that where the wells sit at their limit and the resistors are high the loop regulates with the shunts on instead of resting just on.
- The sink device is 0.85 µm again, so that where the target can't be reached `vtune` rests 0.3 V or more below `vdd` with every shunt off.
- `xrtd` is 21 µm, which puts typical back at 1.118 V.
- `bias_loop` prints, at each corner, whether each loop regulates or at which limit it sits (`well_regulates`, `well_at_junction`, `well_at_rail`, `shunt_regulates`, `shunt_at_sink`, `shunt_at_top`), and at the sink limit how far the replica sits from its shunt-off resistance (`shunt_rest_ratio`).

## Result

`signoff sim signoff/receiver.toml bias_loop ac startup eye --corner typical,slow_hot,slow_cold,fast_cold --samples 0 -j 2` and the same benches with `signoff/crossed.toml` at the four crossings, drawn cells extracted:

| Corner | `vtune` (V) | Well loop | Shunt loop | Z_T (dBΩ) | Bandwidth (GHz) | Eye (mV) | `bias_settle` (µs) |
|---|---|---|---|---|---|---|---|
| `typical` | 1.118 | regulates | regulates | 65.36 | 4.02 | 198.0 | 2.7 |
| `slow_hot` | 0.999 | junction limit | regulates, 8.3 dB | 62.94 | 3.13 | 128.7 | 8.1 |
| `slow_cold` | 1.067 | junction limit | regulates, 11.5 dB | 60.18 | 3.21 | 110.6 | 14.5 |
| `fast_cold` | 1.263 | zero bias | regulates | 68.02 | 6.05 | 430.2 | 2.6 |
| `slow_bcs_cold` | 0.748 | junction limit | sink limit, shunts off | 64.25 | 3.31 | 267.5 | 10.9 |
| `slow_bcs_hot` | 0.736 | junction limit | sink limit, shunts off | 62.38 | 3.17 | 181.6 | 10.7 |
| `fast_wcs_cold` | 1.291 | zero bias | regulates | 71.19 | 4.80 | 574.0 | 4.8 |
| `fast_wcs_hot` | 1.279 | zero bias | regulates | 74.90 | 5.08 | 664.5 | 4.1 |

The `eye` run at `fast_wcs_cold` took 28 minutes, against 8 for the landed block on the same machine (600.3 mV there). The landed design gave 66.6 dBΩ, 3.02 GHz and 181 mV at `slow_hot`, 71.0 dBΩ, 3.26 GHz and 286 mV at `slow_cold`, and 58.6 dBΩ, 2.99 GHz and 97 mV at `slow_bcs_hot`. Most of the gain at `slow_bcs_hot` comes from the well amplifier, which now stops the wells about 44 mV further forward there (note on the well loop's gain). With the shunts off alone the same crossing gave 59.72 dBΩ, 2.97 GHz and 145.6 mV.

At typical, `signoff sim signoff/receiver.toml offset --corner typical -j 2` over 30 mismatch samples gave 11.90 mW at mean plus 3σ (10.90 mW mean, 0.33 mW σ), with `vtune` at 1.122 V mean and 19.3 mV σ (1.070 to 1.151 V), against 11.89 mW and 17.5 mV for the landed block. `tia_loop`, `stage_loop` and `cancel_loop` at the same eight corners gave at least 56.3, 63.7 and 83.9 deg.

The size of the pull trades the high-R slow corners against each other and against the low-R crossings. Each row comes from the same benches on a copy of the block that differed only in the pull and `xrtd`:

| Pull (`xrtd`) | Typical `vtune` (V) | `slow_hot` | `slow_cold` Z_T (dBΩ) | `slow_bcs_cold` error at rest (mV), `bias_settle` (µs) |
|---|---|---|---|---|
| none (19 µm) | 1.137, Z_T 62.9 dBΩ | 63.9 dBΩ, 3.14 GHz | 62.70 | -24.1, 6.9 |
| 0.25 µm (21 µm) | 1.117 | rests partly on (0.959 of its shunt-off resistance), 64.5 dBΩ, 3.14 GHz | 62.18 | -22.0, 6.9 |
| 0.4 µm (21 µm) | 1.118 | regulates, 8.3 dB | 60.18 | -15.0, 10.9 |
| 0.5 µm (21 µm) | 1.118 | regulates, 9.6 dB, 61.9 dBΩ, 3.11 GHz | 58.98 | -10.3, 22.6 |

## Open

The cold corners trim more than the hot ones, so `slow_cold` gives up most of its gain and its eye sits 0.6 mV above the 110 mV limit. The cause is the target current's resistor: `rhigh` falls about 2300 ppm/K, which more than cancels the fall of the reference's source-gate drop with temperature, so against the replica the target sits higher at 100 °C than at 0 °C. With `rppd` the hot corners asked for more shunt than the cold ones, but the low-R crossings asked for nearly as much as the high-R ones (a target of 1.13 against 1.00 of the shunt-off resistance at 100 °C, without the push). A target current that follows the resistor corner like `rhigh` without its temperature coefficient would let `slow_cold` rest with the shunts off. Half `rhigh` and half `rppd` in series was screened in a scratch `.op` and still trimmed `slow_cold` as much as `slow_hot`. The note on the shunt rest at `slow_cold` traces the ripple that this trim raised there (9.45 µA) to the shunts driven hard on, and gives a trial push from the p-well's forward bias that rests `slow_cold` with its shunts off.

The eye at `slow_hot` and `slow_cold` keeps 0.54 and 0.64 of the small-signal swing (Z_T × 200 µA), against 0.73 at `slow_bcs_hot` with the shunts off, so the shunts still compress somewhat at the high-R slow corners. No run measured a shunt's conductance across the bit levels there.


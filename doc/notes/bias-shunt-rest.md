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

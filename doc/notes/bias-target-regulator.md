# Margin of the shunt target regulator

## Failure

The shunt loop's target current comes from a local regulator in `body_bias`. The pair `xmvx` and `xmvy` on the tail `xmvt`, with the mirror `xmvxd` and `xmvym`, drives the gate `vg` of the PMOS `xmvs`, which forces the reference `ref` across `xrv` (rhigh, 0.5 × 57.4 µm) at `va`, and `xmtv` copies the current into the target. `bias_loop` broke only the well loop and the shunt loop, so this regulator's margin was never measured, and the block carried no wire loads.

`bias_loop` now breaks it at the gate of `xmvx` by Tian's double injection and prints `pm_target`, which enters the bench's worst `phase_margin`. On the landed block, whose only compensation was 96 fF (an 8 × 8 µm MIM) from `vg` to `vdd`, the bench read 18.66° at `typical` with a 64 MHz crossover. A 0.5 µA, 4 ns current pulse into `va` with the loop closed rang at about 66 MHz, each half cycle 0.6 times the one before at `typical` and 0.77 times at `fast_wcs_cold`. The table gives the margin at every corner and crossing from the scratch copies described under Attempts.

| Corner | Landed block (deg) | With 5 fF of wire on `va`, `vo` and `vg` (deg) | Crossover, landed (MHz) |
|---|---|---|---|
| `typical` | 18.7 | 13.2 | 64 |
| `slow_hot` | 30.8 | 24.7 | 42 |
| `slow_cold` | 22.7 | 16.2 | 48 |
| `fast_cold` | 12.1 | 7.7 | 90 |
| `slow_bcs_cold` | 25.7 | 20.7 | 64 |
| `slow_bcs_hot` | 37.7 | 33.5 | 55 |
| `fast_wcs_cold` | 8.8 | 3.6 | 67 |
| `fast_wcs_hot` | 18.5 | 12.9 | 58 |

## Cause

The loop has 38 to 46 dB of gain at low frequency (24 dB at `slow_bcs_hot`, where `xmvy` works in triode), and three poles lie close together. An `.op` at `typical` gives 855 kΩ at `vg` against about 150 fF (the 96 fF capacitor and the gates of `xmvs` and `xmtv`), which sets the first pole near 1.2 MHz and a crossover near 60 MHz. Above it, `va` has about 180 kΩ of rhigh against about 20 fF of the gate of `xmvx` and the drain of `xmvs` (about 45 MHz), and the mirror gate `vo` has 1/g_m of `xmvxd` (76 kΩ) against 60 fF of two 2 × 2 µm PMOS gates (about 30 MHz).

## Attempts

Each attempt ran as scratch copies of `body_bias` in the receiver with `tia_pair` and `postamp` extracted (the cells of one `bias_loop` run), broken at the gate of `xmvx` as the bench breaks it, with each corner's models, and with 5 fF on `va`, `vo` and `vg`.

| Compensation | Worst margin (deg) | Where | `typical` (deg) |
|---|---|---|---|
| Capacitor from `vg` to `vdd`, 16 × 16 µm | 23.4 | `fast_wcs_cold` | 33.8 |
| 24 × 24 µm | 41.5 | `fast_wcs_cold` | 51.6 |
| 32 × 32 µm | 55.5 | `fast_wcs_cold` | 64.1 |
| 40 × 40 µm | 65.4 | `fast_wcs_cold` | 72.2 |
| 52 × 52 µm (4 pF) | 74.5 | `fast_wcs_cold` | 79.1 |
| Capacitor of 0.43 pF from `vg` to `va` with 29 kΩ of rhigh in series | 69.1 | `fast_cold` | 75.1 |
| the same with 40 kΩ | 82.1 | `slow_bcs_hot` | 86.4 |
| the same with 52 kΩ | 88.4 | `slow_bcs_hot` | 98.8 |

The 4 pF capacitor to `vdd` met the margin, and left the supply ripple as it was, but it broke the start-up. It follows the supply ramp, so `vg` stayed near `vdd` and `xmvs` off until the amplifier's 2.5 µA tail had discharged it, up to 1.5 µs after the ramp. The shunt amplifier meanwhile saw no target and pulled `u` towards the shunts' on side, from where `u` recovered slowly on its 8 pF. `signoff sim signoff/receiver.toml startup --corner typical,slow_hot,slow_cold,fast_cold --samples 0` gave `bias_settle` of 4.7, 13.5, 17.9 and 2.6 µs against 2.7, 9.2, 17.2 and 2.6 µs, and the crossings rose as well (11.9 against 10.6 µs at `slow_bcs_hot`). This attempt was left out.

## Fix

The capacitor sits across `xmvs` as a Miller capacitor, 0.43 pF (17 × 17 µm) from `vg` to `va` through 40 kΩ of rhigh (0.5 × 12.3 µm). The Miller effect sets the dominant pole at `vg` and moves the pole at `va` up, so that the crossover falls to 4 to 12 MHz, below the mirror pole. A Miller capacitor alone has a right-half-plane zero at g_m/C of `xmvs`, near 12 MHz. The series resistor sits near 1/g_m of `xmvs` (32 kΩ at `typical`), which puts that zero in the left half-plane, and it is rhigh like `xrv`, whose current sets that g_m, so both move together over the resistor corner. The block also carries 5 fF of estimated wire on `va`, `vo` and `vg`. The target current's DC value is unchanged.

| Corner | Target margin (deg) | Crossover (MHz) | `bias_settle` (µs) | Supply ripple (µA) |
|---|---|---|---|---|
| `typical` | 86.4 | 7.1 | 2.7 | 5.33 |
| `slow_hot` | 84.3 | 4.0 | 9.2 | 5.21 |
| `slow_cold` | 92.9 | 4.4 | 17.2 | 6.22 |
| `fast_cold` | 82.7 | 12.0 | 2.6 | 3.66 |
| `slow_bcs_cold` | 84.1 | 7.3 | 7.3 | |
| `slow_bcs_hot` | 82.1 | 6.1 | 10.6 | |
| `fast_wcs_cold` | 95.7 | 7.9 | 4.8 | |
| `fast_wcs_hot` | 82.6 | 6.3 | 4.0 | |

The margins come from `signoff sim signoff/receiver.toml bias_loop --corner typical,slow_hot,slow_cold,fast_cold` and `signoff sim signoff/crossed.toml bias_loop --corner slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot`, and `bias_settle` and the ripple from the `startup` and `ripple` benches at the same corners with `--samples 0`, all on the circuits of commit e4cb2dd. Before the fix the ripple was 5.33, 5.21, 6.22 and 3.65 µA, and `bias_settle` 2.7, 9.2, 17.2 and 2.6 µs at the signed corners and 7.3, 10.6, 4.8 and 4.0 µs at the crossings. The new resistor takes a mismatch draw of its own and shifts the fixed-seed draws of the devices that follow it (the 4 pF attempt, which added no device that draws, left all 20 ripple samples unchanged), so the 20 ripple samples at `typical` now give 4.33 to 7.86 µA (4.39 to 8.01 µA before), and the 30 samples of `offset` give an offset of -6.0 to 4.6 mV and 11.62 mW at 3σ (11.65 mW before).

Over 10 mismatch samples each at `fast_cold` and `fast_wcs_cold`, from the scratch copies with the kit's MOS mismatch models, the target margin stays between 82.3° and 95.9°. With 10 fF of wire on each of the three nodes instead of 5 fF, it stays at 81.3° or more at every corner and crossing. The same 0.5 µA, 4 ns pulse into `va` now leaves a single undershoot of 3.1 mV at `typical` and 6.0 mV at `fast_wcs_cold` after the pulse, from which `va` returns without a second swing.

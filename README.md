# jal-avcf-optical-receiver

A pseudo-differential, inverter-based optical receiver front end on IHP SG13G2. It receives one 6 Gb/s NRZ lane from a photodiode and gives a differential output to a slicer, on a 1.2 V rail that it shares with busy core logic. The TIA is a modified active voltage-current feedback (AVCF) stage in inverter form with source degeneration. A dark replica of it, loaded with a matching 40 fF, forms the reference half, so supply ripple reaches both halves alike and only their mismatch turns it into a differential signal. Three inverter Cherry-Hooper stages and a shunt-feedback inverter buffer follow, and an average-current cancellation loop supplies the mean photocurrent at the TIA input and nulls the offset of the whole chain. A bias block holds the gain of every stage with two loops that share no actuator: one forward-biases the wells of the gain chain where the inverters are weak, and the other drives `vtune`, the gate of a triode shunt across part of each feedback resistor of the TIA and the Cherry-Hooper stages, where the inverters are strong or the resistors high.

```
              bump 30 fF
  PD 10 fF ──┬── pd ─► TIA half ─ tiap ─► CH1 ─► CH2 ─► CH3 ─ pap ─► INV ─ outp ─► 60 fF slicer
             │    ▲                                                          │
             │   MCAN, R_C from vdd                                          │
             │    ▲ vcan ◄── integrator ◄── RC low-pass (avg_loop) ◄──────────┤
             │                                                               │
  40 fF MIM ─┴─ replica TIA half ─ tian ─► CH1 ─► CH2 ─► CH3 ─ pan ─► INV ─ outn ─► 60 fF slicer
                 (dummy MCAN, off)

  body_bias: replica inverter, replica of the tuned resistor, references
             ─► vbp (PMOS n-wells), vbn (NMOS p-wells) of tia_pair, postamp and outbuf
             ─► vtune (triode shunts of R_FB and of each R_F) in tia_pair and postamp
```

More light draws more current out of `pd`, so `outp - outn` rises with light.

## Results

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 26bb099, with an empty HOME, which took 36.5 minutes on 8 cores (CI time, below). In it the receiver ran as `signoff run signoff/receiver.toml` and the crossings as `signoff run signoff/crossed.toml`. Those runs simulate `tia_pair` and `postamp` on their extracted netlists and `outbuf`, `avg_loop` and `body_bias` as schematics with estimated wire loads, so every figure is a transistor-level one with the two drawn cells extracted, except the two model rows, which come from the Verilog-A model that the `model` bench fits to those transistors at each corner. signoff labels such a run "on the schematic", because three of its cells are not drawn. Later commits change only documents, and drop one unit test that repeated another. Every row that is missed stands in `signoff/pending` with its reason. The datasheet, `doc/datasheet.md`, gives these tables with the curves, the bias, the model and its records, and says which of its pictures are of an earlier revision.

| Row | Limit | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 68.4 | 66.7 | 73.3 | 72.9 |
| -3 dB bandwidth | ≥ 3 GHz | 4.20 | 3.32 | 3.54 | 6.18 |
| Peaking over the whole sweep | ≤ 1.5 dB | 0.41 | 0.29 | 0.53 | 0.76 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.23 | 0.11 | 0.30 | 0.57 |
| Input-referred noise (typical and `slow_hot` only) | ≤ 15 pA/√Hz | 12.4 | 12.3 |  |  |
| Supply ripple referred to the input (out of reach) | ≤ 3 µA | 5.33 | 5.21 | 6.22 | 3.66 |
| Vertical eye | ≥ 110 mV | 273 | 192 | 491 | 593 |
| Power during PRBS7 (typical only) | ≤ 12 mW | 10.50 |  |  |  |
| TIA phase margin | ≥ 45° | 52.7 | 55.5 | 48.4 | 58.4 |
| Stage phase margin | ≥ 45° | 65.4 | 65.2 | 64.3 | 64.4 |
| Cancellation loop phase margin | ≥ 60° | 87.4 | 89.8 | 86.6 | 84.1 |
| Start-up settling | ≤ 20 µs | 5.6 | 11.4 | 10.0 | 3.3 |
| Bias loops' phase margin, the worst of the well loop, the shunt loop and the target regulator | ≥ 60° | 86.4 | 84.3 | 92.9 | 65.2 |
| Bias start-up, both wells and `vtune` | ≤ 20 µs | 2.7 | 9.2 | 17.2 | 2.6 |
| Model bandwidth against the transistors (model) | ≤ 10 % | 0.07 | 0.50 | 0.98 | 2.47 |
| Low corner of the fitted model (model, the project's own row) | ≤ 2 MHz | 0.23 | 0.11 | 0.30 | 0.57 |
| Output offset, mean ± 3σ of 30 mismatch samples (typical) | ±30 mV | -6.0 to 4.6 | | | |
| Supply ripple, 20 mismatch samples (typical, out of reach) | ≤ 3 µA | 4.33 to 7.86 | | | |
| Power at the mean light, mean + 3σ of 30 mismatch samples (typical, the project's own row) | ≤ 12 mW | 11.62 | | | |

Every row of the specification is met at the four signed corners except supply ripple, which the lock marks out of reach with three recorded attempts and which still runs at every landing. The model now fits at every corner, so both model rows are met, and the planted fault `small_integrator_cap.patch` moves the fitted model's low corner to 3.42 MHz at `fast_cold`, where signoff catches it. The ripple is below revision 2's at `typical`, `slow_hot` and `fast_cold` (5.33, 5.21 and 3.66 µA against 6.34, 5.52 and 5.94 µA) and above it at `slow_cold` (6.22 against 5.14 µA), where the shunts now rest off. It stays below the untuned chain's at every corner but `fast_cold`, where three recorded attempts gave 3.82 to 3.98 µA against the untuned 2.81 µA (the three notes on supply ripple at `fast_cold`). Typical power during PRBS7 is 10.50 mW, and over 30 mismatch samples the typical power stays within 11.62 mW at 3σ (the project's row `power_mismatch`, from the `offset` bench's 1010 transient around the mean light).

### Crossings of the ranges

`signoff/crossed.toml` holds every row that the receiver holds at every corner (transimpedance, bandwidth, peaking, loop corner, eye, the four stability rows, start-up and bias start-up) at the four crossings of the ranges where the design once failed: slow transistors with low R and C at 1.08 V, and fast transistors with high R and C at 1.32 V, each at 0 °C and 100 °C. The limits are the specification's. The same CI run gave SIGNOFF PASS.

| Row | Limit | `slow_bcs_cold` | `slow_bcs_hot` | `fast_wcs_cold` | `fast_wcs_hot` |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 65.7 | 64.0 | 76.2 | 79.3 |
| -3 dB bandwidth | ≥ 3 GHz | 3.63 | 3.46 | 4.83 | 5.07 |
| Peaking over the whole sweep | ≤ 1.5 dB | 0.44 | 0.37 | 0.78 | 1.09 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.20 | 0.13 | 0.53 | 0.54 |
| Vertical eye | ≥ 110 mV | 325 | 226 | 733 | 788 |
| TIA phase margin | ≥ 45° | 54.1 | 55.1 | 63.6 | 60.0 |
| Stage phase margin | ≥ 45° | 65.0 | 66.5 | 64.2 | 65.3 |
| Cancellation loop phase margin | ≥ 60° | 88.3 | 89.4 | 83.9 | 79.9 |
| Start-up settling | ≤ 20 µs | 8.0 | 9.5 | 4.9 | 4.8 |
| Bias loops' phase margin, the worst of the well loop, the shunt loop and the target regulator | ≥ 60° | 84.1 | 82.1 | 64.5 | 82.6 |
| Bias start-up, both wells and `vtune` | ≤ 20 µs | 7.3 | 10.6 | 4.8 | 4.0 |

Every row is met at every crossing. At ss with low R and C, 1.08 V and 100 °C, the three rows that were open in revision 2 now hold: the shunts rest fully off there, so the eye is no longer compressed (226 against 97 mV), the well amplifier steers at 100 °C, so the well loop shows its margin, and the chain's own bandwidth has margin (3.46 against 2.99 GHz).

`make crossed-corners`, which runs `ac`, `noise`, `eye`, the four loop benches and `startup` at every process with both supply ends and both temperature ends, was not run for this revision, so its record (Crossed corners) is still that of the untuned design.

### Bias loops at each corner

`bias_loop` prints where each loop sits. The well loop regulates at typical, sits at its junction limit at the slow corners and crossings, and sits at zero bias at the fast ones. The shunt loop regulates at `typical`, `slow_hot`, `fast_cold` and both fast crossings, and sits at its sink limit with every shunt off at `slow_cold` and both slow, low-R crossings, where the resistors already meet its target. The notes on the rest of the shunt loop at the slow corners and on the shunt rest at `slow_cold` give each corner's `vtune`.

The shunt loop's target current comes from a local regulator inside `body_bias`, which forces a reference voltage across `rhigh`. It regulates at every corner and crossing, and `bias_loop` breaks it at the gate of its input device. Its margin (`pm_target`) and crossover, as `bias_loop` printed them in the CI run above, are:

| | `typical` | `slow_hot` | `slow_cold` | `fast_cold` | `slow_bcs_cold` | `slow_bcs_hot` | `fast_wcs_cold` | `fast_wcs_hot` |
|---|---|---|---|---|---|---|---|---|
| Margin (deg) | 86.4 | 84.3 | 92.9 | 82.7 | 84.1 | 82.1 | 95.7 | 82.6 |
| Crossover (MHz) | 7.1 | 4.0 | 4.4 | 12.0 | 7.3 | 6.1 | 7.9 | 6.3 |

The well loop's and the shunt loop's margins are as they were, so the shunt loop still sets the row at `fast_cold` and `fast_wcs_cold`, and the regulator sets it at every other corner and crossing. The note on the margin of the shunt target regulator gives its compensation and the margins it had before.

### Design targets

The tuned resistors and this revision were sized for targets tighter than the specification's limits, at every signed corner and crossing. They gate nothing, and the figures come from the same run.

| Target | Worst figure | Where | |
|---|---|---|---|
| Z_T ≥ 61 dBΩ | 64.0 dBΩ | `slow_bcs_hot` | met |
| Spread of Z_T ≤ 12 dB | 15.3 dB (64.0 to 79.3) | `slow_bcs_hot` to `fast_wcs_hot` | missed |
| Bandwidth ≥ 3.3 GHz | 3.32 GHz | `slow_hot` | met |
| Peaking over the whole sweep ≤ 1 dB | 1.09 dB | `fast_wcs_hot` | missed |
| TIA margin ≥ 50° | 48.4° | `slow_cold` | missed |
| Stage margins ≥ 55° | 64.2° | `fast_wcs_cold` | met |
| PRBS7 eye ≥ 150 mV | 192 mV | `slow_hot` | met |
| Typical power ≤ 11.86 mW | 10.50 mW | `typical` | met |
| Typical power within 12 mW at 3σ of 30 samples | 11.62 mW | `typical` | met |
| Supply ripple no higher than the untuned design's at each corner (8.71, 8.32, 8.33 and 2.81 µA) | 5.33, 5.21, 6.22, 3.66 µA | the four signed corners | missed at `fast_cold` |

The spread of Z_T grew because the narrower shunts of CH1 and CH2 and the buffer's higher gain raise the fast crossings most, and the TIA margin at `slow_cold` fell below its target because the shunts now rest off there, which leaves R_FB at its largest.

### Release

`bash .ci/run` runs plain `signoff run` on every configuration. The release runs were made once, each as `signoff run CONFIG --release -j 4`, all four at once, in a fresh clone of commit c35fcd9, before the target regulator's compensation and its break in `bias_loop`. They were not run again on this design, whose CI run above gives the same four plain verdicts:

| Configuration | Verdict | What keeps it from a release |
|---|---|---|
| `signoff/tia_pair.toml --release` | SIGNOFF PASS | nothing |
| `signoff/postamp.toml --release` | SIGNOFF PASS | nothing |
| `signoff/crossed.toml --release` | SIGNOFF PASS | nothing |
| `signoff/receiver.toml --release` | SIGNOFF OPEN | `supply_ripple` (6.22 µA at `slow_cold`) and `supply_ripple_mismatch` (8.01 µA, the worst of 20 samples of that commit), which stand as out of reach, each with the three recorded attempts that the lock names. Every other row is met and both planted faults are caught. |

The receiver's verdict is SIGNOFF OPEN and not PASS only because of the two out-of-reach ripple rows, which the release allows to stand.

### CI time

The CI run above took 36.5 minutes, over the 30 minutes that CI aims at, where the same run of commit 21cc66f took 19.5 minutes on the machine of its record. The simulations themselves run slower on this machine, and this design did not lengthen them. One `eye` run at `typical` took 212 to 224 s here on one thread, against 115 s in the note on the time step of the eye transient, and took 217 s for the design before the target regulator's fix (commit 66da14c) run beside it. Two `ripple` runs (`typical` and `fast_cold`, `-j 2`) took 4.6 minutes for this design and 5.1 minutes for 66da14c. No bench was shortened to bring CI back under 30 minutes.

## Getting started

You need the machine image's ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool. It comes with the machine image, not from a package registry. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run every bench at the typical corner, with the mismatch samples of the rows that have them, and print the results table:

```
make typical
```

On a fresh clone it first installs the Python packages of `requirements.txt`, draws the layout and compiles the model, then prints the `signoff sim` command that it runs and, at the end, the table of `build/typical/spec/table.md`. Its figures come only when every run has ended. On a fresh clone of commit b63f47d with an empty HOME, whose benches are this revision's, the whole target took 13 minutes on 8 cores, with other simulations running beside it. The last line before the table gives `signoff sim`'s exit status, which is 1 while any row is missed at typical, and make then stops with an error (status 2). The two supply-ripple rows are missed at typical and marked out of reach, so `make typical` ends with that error on this design even when every other row is met, and you read the table to see which rows are missed.

Draw the TIA pair and the post-amplifier into `build/layout/` (this also checks the PRBS7 stimulus):

```
make build
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off of the receiver over every corner and the mismatch samples. CI runs `bash .ci/run`, which builds, tests and runs `signoff run` on every configuration in `signoff/`:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/receiver.toml` | models | every row of the specification on the whole receiver, with the drawn cells extracted |
| `signoff/tia_pair.toml` | analog | DRC, LVS and extraction of the drawn TIA pair, and its own loop margin |
| `signoff/postamp.toml` | analog | DRC, LVS and extraction of the drawn post-amplifier, and its own loop margin |
| `signoff/crossed.toml` | models | every row that the receiver holds at every corner, at the four crossings of the ranges where a row once failed (`make crossed-corners`), kept as corners of their own |

Each configuration can plant a fault, a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and the named row or check must then fail:

| Fault | Configuration | Must fail |
|---|---|---|
| `swapped_integrator_inputs.patch`: the integrator's inputs swapped, so the cancellation loop turns positive | `signoff/receiver.toml` | `spec:startup` |
| `small_integrator_cap.patch`: C_I drawn at a tenth of its area | `signoff/receiver.toml` | `spec:model_loop_corner`, the fitted model's low corner |
| `mcan_well_on_vdd.patch`: the n-well taps of MCAN and its dummy strapped to `vdd` in `layout/draw.py` | `signoff/tia_pair.toml` | `lvs` |

Longer runs are make targets whose results are recorded in `doc/`: `make crossed-corners` (each block's shortest bench, the eye and the noise at every process, supply end and temperature end), `make ripple-nodes` (ripple of each stage at several bit levels), `make ripple-prbs`, `make device-study`, `make datasheet-runs` with `make datasheet-plots` (the datasheet's curves), `make model-fit` (the model at every corner into `build/model/`) and `make model-eye` and `make model-runs` (PRBS15 eye, bathtub and sensitivity, long runs of equal bits and loss of light, on the model).

## Blocks

| Cell | Ports | File | Drawn |
|---|---|---|---|
| `tia_pair` | `pd vcan tiap tian vtune vbp vbn vdd vss` | `circuit/tia_pair.sp` | yes, `layout/draw.py` |
| `postamp` | `inp inn outp outn vtune vbp vbn vdd vss` | `circuit/postamp.sp` | yes, `layout/draw.py` |
| `outbuf` | `inp inn outp outn vbp vbn vdd vss` | `circuit/outbuf.sp` | no |
| `avg_loop` | `senp senn vcan vdd vss` | `circuit/avg_loop.sp` | no |
| `body_bias` | `vtune vbp vbn vdd vss` | `circuit/body_bias.sp` | no |
| `rx_afe` | `pd outp outn vdd vss` | `circuit/rx_afe.sp` (top level, connects the five cells and holds the well junctions) | no |

The NMOS devices of `tia_pair`, `postamp` and `outbuf` sit in isolated p-wells biased at `vbn`, and their PMOS devices in n-wells at `vbp`. `body_bias` forward-biases both wells so that the inverters keep their g_m at the slow corners. Each feedback resistor of the TIA (R_FB) and of the three Cherry-Hooper stages (R_F) is a silicided poly segment at `out` and a p+ poly segment at `x`, with an NMOS triode shunt across the segment at `x`. The shunts sit in isolated p-wells of their own on `vbn`, and their gates are `vtune`, which `body_bias` drives and bypasses to `vdd`. The shunt's gate-source voltage then rises with the supply, so supply ripple on the shunt lowers a stage's gain when the supply's own effect on g_m raises it. The output buffer keeps its fixed resistor.

## Benches

Each bench is a plain ngspice deck in `bench/` that instantiates `rx_afe` with the photodiode model (0.9 A/W, 40 nA dark current, 10 fF, held at 27 °C), the 30 fF bump and a 60 fF slicer load on each output. The loop benches are commands that run Tian's double injection through `measure/loop_gain.py`. The cells and benches are listed once, in `bench/benches.toml`, which the receiver's configurations include.

| Bench | What it runs | Figures |
|---|---|---|
| `ac` | `.ac` from 1 kHz to 20 GHz on the mean photocurrent, `measure/ac.py` | `zt_100m` (dBΩ), `bw` (GHz), `peaking` (dB), `hp_corner` (MHz) |
| `noise` | `.noise` from 10 MHz to 4.5 GHz, and `.ac` for Z_T at 100 MHz | `irn` (pA/√Hz) |
| `ripple` | 10 mV on `vdd` in `.ac` on the mean, and two-tone transients (100 MHz, 1 GHz) right after steps to 20 µA and 220 µA, `measure/ripple.py` | `ripple_in` (µA peak) |
| `offset` | `.op` with mismatch, a probe of the chain's p-well body current, and a 4 ns transient of 1010 around the mean light | `offset` (mV), `vbn`, `vbp`, `vtune` (V), `pnp_ua` and `npn_ua` (µA), `power` (mW) |
| `eye` | two PRBS7 periods at 6 Gb/s after 2 ns, `measure/eye.py` | `eye` (mV), `power` (mW) |
| `startup` | 1 µs supply ramp from 0 V with C_I, the well bypasses and `vtune` discharged, 30 µs | `settle` (µs, the output and each half's TIA output against their own `.op`), `bias_settle` (µs, both wells, `vtune`, the tail bias and the replica drop), `ramp_vtune` (V, the highest `vtune` during the ramp) |
| `tia_loop` | AVCF loop and inner G_m3 loop of the signal TIA half | `phase_margin` (deg) |
| `stage_loop` | each Cherry-Hooper stage and the buffer | `phase_margin` (deg) |
| `cancel_loop` | cancellation loop, broken at the MCAN gate | `phase_margin` (deg) |
| `bias_loop` | the well loop and the shunt loop of `body_bias`, each alone and with the other closed, with a loop's reference moved into range where a corner leaves it at a limit, and the regulator of the shunt target current where the corner leaves it, `measure/bias_loop.py` | `pm_well`, `pm_shunt` and their `_alone` forms, `pm_target`, `phase_margin` (deg, the worst); where each loop sits (`well_regulates`, `well_at_junction`, `well_at_rail`, `shunt_regulates`, `shunt_at_sink`, `shunt_at_top`, 1 or 0), `shunt_rest_ratio`, and both wells' forward bias at rest and where the loop is moved |
| `tia_pair_loop`, `postamp_loop` | the drawn block alone, its neighbours as schematics (block configurations) | `phase_margin` (deg) |
| `model` | probed `.ac`, `.noise` and a held-loop run of the transistors, the model's fit (`measure/model_fit.py`), then the `ac`, `noise`, `ripple` and `eye` decks on the model | `bw_error`, `zt_error`, `noise_error`, `ripple_error` (%), `hp_corner` (MHz), and the model's own `bw`, `irn`, `ripple_in`, `eye` and `power` |
| `stage_bandwidth` | `.ac` on the mean photocurrent with every stage's differential output, no row, `measure/stage_bandwidth.py` | each stage's own gain and -3 dB point over the stage before it (`gain_*`, `bw_*`), and the whole receiver's `zt_100m` and `bw` |
| `ripple_tones` | one supply tone a transient from 100 MHz to 1 GHz after steps to each bit level, no row (`make datasheet-runs`) | `ripple_*` (µA peak) |
| `supply_split` | the receiver with one supply a block, a 4 ns transient of 1010 around the mean light, no row (`make datasheet-runs`), `measure/supply_split.py` | `power_*` (mW) |

## Documents

- `doc/datasheet.md`: the datasheet.
- `doc/device_study.md`: gate length and corner spread of the kit's devices.
- `doc/layout.md`: floorplan, checks and results of the drawn cells.
- `doc/crossed_corners.md`: the record of `make crossed-corners`.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/notes/`: design failures met on the way, each with its cause and fix.

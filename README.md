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

The figures below come from one run of `bash .ci/run` on a fresh clone of this revision's circuits and benches, with an empty HOME, in which the receiver ran as `signoff run signoff/receiver.toml --release` and the crossings as `signoff run signoff/crossed.toml`. Those runs simulate `tia_pair` and `postamp` on their extracted netlists and `outbuf`, `avg_loop` and `body_bias` as schematics with estimated wire loads, so every figure is a transistor-level one with the two drawn cells extracted, except the two model rows, which come from the Verilog-A model that the `model` bench fits to those transistors at each corner. Every row that is missed stands in `signoff/pending` with its reason. The datasheet, `doc/datasheet.md`, gives the same tables with the curves, the bias, the model and its records.

| Row | Limit | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 64.7 | 66.6 | 71.0 | 66.6 |
| -3 dB bandwidth | ≥ 3 GHz | 4.00 | 3.02 | 3.26 | 5.79 |
| Peaking over the whole sweep | ≤ 1.5 dB | 0.28 | 0.28 | 0.41 | 0.40 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.15 | 0.11 | 0.23 | 0.29 |
| Input-referred noise (typical and `slow_hot` only) | ≤ 15 pA/√Hz | 12.5 | 11.4 |  |  |
| Supply ripple referred to the input (out of reach) | ≤ 3 µA | 6.34 | 5.52 | 5.14 | 5.94 |
| Vertical eye | ≥ 110 mV | 190 | 181 | 286 | 389 |
| Power during PRBS7 (typical only) | ≤ 12 mW | 10.45 |  |  |  |
| TIA phase margin | ≥ 45° | 57.1 | 56.5 | 53.7 | 62.2 |
| Stage phase margin | ≥ 45° | 65.0 | 65.4 | 63.9 | 65.4 |
| Cancellation loop phase margin | ≥ 60° | 88.4 | 89.8 | 87.7 | 87.3 |
| Start-up settling | ≤ 20 µs | 6.9 | 12.6 | 10.6 | 4.0 |
| Bias loops' phase margin, the worse of both | ≥ 60° | 98.8 | 108.5 | 101.9 | 67.4 |
| Bias start-up, both wells and `vtune` | ≤ 20 µs | 2.4 | 10.2 | 11.7 | 2.7 |
| Model bandwidth against the transistors (model) | ≤ 10 % | 0.70 | no figure | 1.82 | 3.09 |
| Low corner of the fitted model (model, the project's own row) | ≤ 2 MHz | 0.15 | no figure | 0.23 | 0.29 |
| Output offset, mean ± 3σ of 30 mismatch samples (typical) | ±30 mV | -4.9 to 3.3 | | | |
| Supply ripple, 20 mismatch samples (typical, out of reach) | ≤ 3 µA | 4.29 to 8.67 | | | |
| Power at the mean light, mean + 3σ of 30 mismatch samples (typical, the project's own row) | ≤ 12 mW | 11.89 | | | |

Every row of the specification is met at the four signed corners except supply ripple, which the lock marks out of reach (6.34 µA at typical against 3 µA, below the landed 8.71 µA at three corners and above its 2.81 µA at `fast_cold`). The model rows have no figure at `slow_hot`, because the model fit stops there: its supply-excursion-squared term leaves 0.169 rms of residual against the fit's own 0.15 limit on this chain. Both model rows stand in `signoff/pending` for that, and so does the planted fault `small_integrator_cap.patch`, which signoff can't judge while its row has no figure at one corner. The bandwidth at `slow_hot` (3.02 GHz) is met with a thin margin. Typical power during PRBS7 is 10.45 mW, down from 11.86 mW, and over 30 mismatch samples the typical power stays within 11.89 mW at 3σ (the project's row `power_mismatch`, from the `offset` bench's 1010 transient around the mean light).

### Crossings of the ranges

`signoff/crossed.toml` holds every row that the receiver holds at every corner (transimpedance, bandwidth, peaking, loop corner, eye, the four stability rows, start-up and bias start-up) at the four crossings of the ranges where the landed design once failed: slow transistors with low R and C at 1.08 V, and fast transistors with high R and C at 1.32 V, each at 0 °C and 100 °C. Each of those benches ran there, with the drawn cells extracted, and the limits are the specification's.

| Row | Limit | `slow_bcs_cold` | `slow_bcs_hot` | `fast_wcs_cold` | `fast_wcs_hot` |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 63.5 | 58.6 | 72.1 | 74.5 |
| -3 dB bandwidth | ≥ 3 GHz | 3.31 | 2.99 | 5.00 | 4.98 |
| Peaking over the whole sweep | ≤ 1.5 dB | 0.28 | 0.18 | 0.51 | 0.69 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.16 | 0.07 | 0.34 | 0.33 |
| Vertical eye | ≥ 110 mV | 174 | 97 | 598 | 654 |
| TIA phase margin | ≥ 45° | 58.8 | 62.1 | 63.6 | 62.1 |
| Stage phase margin | ≥ 45° | 64.8 | 66.5 | 64.6 | 65.9 |
| Cancellation loop phase margin | ≥ 60° | 89.0 | 91.4 | 86.3 | 84.2 |
| Start-up settling | ≤ 20 µs | 10.0 | 14.1 | 5.3 | 5.1 |
| Bias loops' phase margin, the worse of both | ≥ 60° | 108.3 | no figure | 63.6 | 87.2 |
| Bias start-up, both wells and `vtune` | ≤ 20 µs | 7.2 | 6.9 | 4.7 | 4.1 |

Three rows are open at ss with low R and C, 1.08 V and 100 °C, and stand in `signoff/pending` with their figures. There the wells sit at their junction limit and the shunts rest just on, and the chain has the least g_m·R of any corner. The bandwidth is 2.99 GHz against 3 GHz, with three recorded attempts. The eye is 97 mV against 110 mV: it was 146 mV while the shunts rested fully off at the slow corners, but `slow_hot` then gave 2.97 GHz, below the locked 3 GHz, so the shunts now rest just on (note on the bandwidth at `slow_hot`), with two recorded attempts. The bias loops' margin can't be shown there, because the well loop has only 3.2 dB of gain once its reference is moved into range (note on the well loop's gain, five attempts). Every other row holds at every crossing, among them the TIA margin (58.8° or more) and start-up, which failed at the fast crossings before the tuned resistors.

`make crossed-corners`, which runs `ac`, `noise`, `eye`, the four loop benches and `startup` at every process with both supply ends and both temperature ends, was stopped for this revision after 54 of its 160 runs, so its record (Crossed corners) is still that of the landed design. The note on the crossed corners gives the 54 runs.

### Design targets of revision 2

The tuned resistors were sized for targets tighter than the specification's limits. They gate nothing, and the figures come from the same runs.

| Target | Worst figure | Where | |
|---|---|---|---|
| Z_T ≥ 61 dBΩ | 58.6 dBΩ | `slow_bcs_hot` | missed |
| Spread of Z_T ≤ 12 dB | 15.9 dB (58.6 to 74.5) | `slow_bcs_hot` to `fast_wcs_hot` | missed |
| Bandwidth ≥ 3.3 GHz | 2.99 GHz (3.02 at `slow_hot`, 3.26 at `slow_cold`) | `slow_bcs_hot` | missed |
| Peaking over the whole sweep ≤ 1 dB | 0.69 dB | `fast_wcs_hot` | met |
| TIA margin ≥ 50° | 53.7° | `slow_cold` | met |
| Stage margins ≥ 55° | 63.9° | `slow_cold` | met |
| PRBS7 eye ≥ 150 mV | 97 mV (174 mV at the other crossings and signed corners) | `slow_bcs_hot` | missed |
| Typical power ≤ 11.86 mW | 10.45 mW | `typical` | met |
| Typical power within 12 mW at 3σ of 30 samples | 11.89 mW | `typical` | met |
| Supply ripple no higher than the landed design at each corner | 5.94 µA against 2.81 µA | `fast_cold` | missed (met at the other three corners) |

### Release

`bash .ci/run` runs plain `signoff run` on every configuration. The release runs were made once, in a clean clone of the design that these figures describe (the same circuits and benches, with `.ci/run` then running `signoff run CONFIG --release` on all but `crossed`):

| Configuration | Verdict | What keeps it from a release |
|---|---|---|
| `signoff/tia_pair.toml --release` | SIGNOFF PASS | nothing |
| `signoff/postamp.toml --release` | SIGNOFF PASS | nothing |
| `signoff/receiver.toml --release` | SIGNOFF FAIL | signoff reads each `out_of_reach` entry of the locked limits as a file name and finds no such file, so `supply_ripple` and `supply_ripple_mismatch` error instead of standing as out of reach (a `tool:` row in `signoff/pending`); the model fit stops at `slow_hot`, so `model_bandwidth` and `model_loop_corner` have no figure there (0.70, 1.82 and 3.09 % at the other corners), and the planted fault `small_integrator_cap.patch` can't be judged while its row lacks that figure |
| `signoff/crossed.toml` (plain run) | SIGNOFF OPEN | `bandwidth` (2.99 GHz, three recorded attempts), `eye` (97 mV, two recorded attempts and a third stopped unfinished) and `bias_stability` (no figure, five recorded attempts), each at ss with low R and C, 1.08 V, 100 °C |

`signoff run signoff/crossed.toml --release` was not run. It fails by construction while those three items are open, because the project's own configurations take no `out_of_reach`. The model rows and the fault were met in the landed design, and the fit at `slow_hot` has not had three recorded attempts, so they stand in `signoff/pending` as open work, not as out of reach.

## Getting started

You need the machine image's ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool. It comes with the machine image, not from a package registry. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run every bench at the typical corner, with the mismatch samples of the rows that have them, and print the results table:

```
make typical
```

On a fresh clone it first installs the Python packages of `requirements.txt`, draws the layout and compiles the model, then prints the `signoff sim` command that it runs and, at the end, the table of `build/typical/spec/table.md`. Its figures come only when every run has ended. On a fresh clone of this revision with an empty HOME, the whole target took 13 minutes on 8 cores, with a second simulation running beside it. The last line before the table gives `signoff sim`'s exit status, which is 1 while any row is missed at typical, and make then stops with an error (status 2). The two supply-ripple rows are missed at typical and marked out of reach, so `make typical` ends with that error on this design even when every other row is met, and you read the table to see which rows are missed.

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
| `bias_loop` | the well loop and the shunt loop of `body_bias`, each alone and with the other closed, with a loop's reference moved into range where a corner leaves it at a limit, `measure/bias_loop.py` | `pm_well`, `pm_shunt` and their `_alone` forms, `phase_margin` (deg, the worst); where each loop sits (`well_regulates`, `well_at_junction`, `well_at_rail`, `shunt_regulates`, `shunt_at_sink`, `shunt_at_top`, 1 or 0), `shunt_rest_ratio`, and both wells' forward bias at rest and where the loop is moved |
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

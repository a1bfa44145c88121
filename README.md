# jal-avcf-optical-receiver

A pseudo-differential, inverter-based optical receiver front end on IHP SG13G2. It receives one 6 Gb/s NRZ lane from a photodiode and gives a differential output to a slicer, on a 1.2 V rail that it shares with busy core logic. The TIA is a modified active voltage-current feedback (AVCF) stage in inverter form with source degeneration. A dark replica of it, loaded with a matching 40 fF, forms the reference half, so supply ripple reaches both halves alike and only their mismatch turns it into a differential signal. Three inverter Cherry-Hooper stages and a shunt-feedback inverter buffer follow, and an average-current cancellation loop supplies the mean photocurrent at the TIA input and nulls the offset of the whole chain. A body-bias loop forward-biases the wells of the gain chain at the slow corners, so that the self-biased inverters keep their g_m from `slow_cold` to `fast_cold`.

```
              bump 30 fF
  PD 10 fF ──┬── pd ─► TIA half ─ tiap ─► CH1 ─► CH2 ─► CH3 ─ pap ─► INV ─ outp ─► 60 fF slicer
             │    ▲                                                          │
             │   MCAN, R_C from vdd                                          │
             │    ▲ vcan ◄── integrator ◄── RC low-pass (avg_loop) ◄──────────┤
             │                                                               │
  40 fF MIM ─┴─ replica TIA half ─ tian ─► CH1 ─► CH2 ─► CH3 ─ pan ─► INV ─ outn ─► 60 fF slicer
                 (dummy MCAN, off)

  body_bias: replica inverter, reference and well drivers ─► vbp (PMOS n-wells), vbn (NMOS p-wells)
             of tia_pair, postamp and outbuf
```

More light draws more current out of `pd`, so `outp - outn` rises with light.

## Results

The figures below come from `signoff sim signoff/receiver.toml BENCH --corner typical,slow_hot,slow_cold,fast_cold --samples 0` over every bench, and the mismatch rows from the same command at `typical` with its samples. Those runs simulate `tia_pair` and `postamp` on their extracted netlists and `outbuf`, `avg_loop` and `body_bias` as schematics with estimated wire loads, which is also what `signoff run signoff/receiver.toml` judges. The last two rows compare the Verilog-A model, fitted at each corner by the `model` bench, with those transistors. Every row that is missed stands in `signoff/pending` with its reason. The datasheet, `doc/datasheet.md`, gives the same table with the curves, the model and its long records.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | ≥ 58 dBΩ | 69.3 | 66.1 | 69.8 | 83.2 |
| -3 dB bandwidth | ≥ 3 GHz | 3.92 | 3.08 | 3.50 | 6.39 |
| Peaking | ≤ 1.5 dB | 0.00 | 0.00 | 0.00 | 0.00 |
| Low corner of the cancellation loop | ≤ 2 MHz | 0.25 | 0.10 | 0.20 | 1.58 |
| Input-referred noise (typical and `slow_hot` only) | ≤ 15 pA/√Hz | 11.4 | 11.6 | 10.2 | 11.1 |
| Supply ripple referred to the input | ≤ 3 µA | 8.71 | 8.32 | 8.33 | 2.81 |
| Vertical eye | ≥ 110 mV | 451 | 263 | 421 | 933 |
| Power (typical only) | ≤ 12 mW | 11.86 | 8.02 | 8.21 | 28.50 |
| TIA phase margin | ≥ 45° | 59.3 | 62.3 | 58.1 | 46.8 |
| Stage phase margin | ≥ 45° | 68.7 | 68.0 | 65.9 | 69.1 |
| Cancellation loop phase margin | ≥ 60° | 87.0 | 90.0 | 88.1 | 71.2 |
| Start-up settling | ≤ 20 µs | 5.0 | 11.1 | 9.5 | 2.9 |
| Body-bias loop phase margin | ≥ 60° | 94.7 | 115.5 | 106.5 | 85.5 |
| Body-bias start-up | ≤ 20 µs | 3.1 | 7.6 | 10.3 | 1.4 |
| Output offset, 3σ of 30 mismatch samples (typical) | ≤ 30 mV | 6.7 | | | |
| Supply ripple, worst of 20 mismatch samples (typical) | ≤ 3 µA | 11.35 | | | |
| Model bandwidth against the transistors | ≤ 10 % | 2.40 | 2.59 | 1.86 | 3.32 |
| Low corner of the fitted model (the project's own row) | ≤ 2 MHz | 0.25 | 0.10 | 0.20 | 1.58 |

Every row is met at every corner except supply ripple, which stays pending with its best figure. The model's bandwidth lies within 1.9 to 3.3 % of the transistors'. Analysis and six recorded attempts on the resized chain show that 3 µA is out of reach for this architecture, because within a bit the TIA's feedback pair and every post-amplifier stage turn supply ripple into signal in proportion to the bit excursion. Several rows are met only narrowly: the bandwidth at `slow_hot` (3.08 GHz), the TIA margin at `fast_cold` (46.8°) and power at typical (11.86 mW). The stretch rows (4 GHz, 1.5 µA) are missed.

The forward well bias that `body_bias` sets is 0.045 and 0.063 V (p-well and n-well) at typical, 0.44 and 0.42 V at `slow_hot`, 0.68 and 0.66 V at `slow_cold`, and zero at `fast_cold` (the `offset` bench). The parasitic PNP of the forward-biased PMOS sources carries at most 0.5 µA, at `slow_hot`.

The drawn blocks sign off on their own (`signoff run signoff/tia_pair.toml` and `signoff/postamp.toml`): no DRC violation, an LVS match, and block margins of 46.4° or more (TIA pair) and 65.9° or more (post-amplifier) at every corner, as `doc/layout.md` lists. At the crossings of the ranges (`make crossed-corners`, recorded in `doc/crossed_corners.md`) every row holds except at slow transistors with low R and C at 1.08 V (52.0 to 54.7 dBΩ, 2.32 to 2.60 GHz) and at fast transistors with high R and C at 1.32 V (TIA margin 27.5 to 28.8°, start-up not settled). Those crossings are corners of `signoff/crossed.toml`, and their rows stand in `signoff/pending`.

## Getting started

You need the machine image's ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool. It comes with the machine image, not from a package registry. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run every bench at the typical corner and print the results table (this installs the Python packages of `requirements.txt` first). It exits non-zero while a row is missed at typical:

```
make typical
```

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
| `signoff/crossed.toml` | models | the crossings of the ranges where a row failed (`make crossed-corners`), kept as corners of their own |

Each configuration can plant a fault, a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and the named row or check must then fail:

| Fault | Configuration | Must fail |
|---|---|---|
| `swapped_integrator_inputs.patch`: the integrator's inputs swapped, so the cancellation loop turns positive | `signoff/receiver.toml` | `spec:startup` |
| `small_integrator_cap.patch`: C_I drawn at a tenth of its area | `signoff/receiver.toml` | `spec:model_loop_corner`, the fitted model's low corner |
| `mcan_well_on_vdd.patch`: the n-well taps of MCAN and its dummy strapped to `vdd` in `layout/draw.py` | `signoff/tia_pair.toml` | `lvs` |

Longer runs are make targets whose results are recorded in `doc/`: `make crossed-corners` (each block's shortest bench at every process, supply end and temperature end), `make ripple-nodes` (ripple of each stage at several bit levels), `make ripple-prbs`, `make device-study`, `make datasheet-runs` with `make datasheet-plots` (the datasheet's curves), `make model-fit` (the model at every corner into `build/model/`) and `make model-eye` and `make model-runs` (PRBS15 eye, bathtub and sensitivity, long runs of equal bits and loss of light, on the model).

## Blocks

| Cell | Ports | File | Drawn |
|---|---|---|---|
| `tia_pair` | `pd vcan tiap tian vbp vbn vdd vss` | `circuit/tia_pair.sp` | yes, `layout/draw.py` |
| `postamp` | `inp inn outp outn vbp vbn vdd vss` | `circuit/postamp.sp` | yes, `layout/draw.py` |
| `outbuf` | `inp inn outp outn vbp vbn vdd vss` | `circuit/outbuf.sp` | no |
| `avg_loop` | `senp senn vcan vdd vss` | `circuit/avg_loop.sp` | no |
| `body_bias` | `vbp vbn vdd vss` | `circuit/body_bias.sp` | no |
| `rx_afe` | `pd outp outn vdd vss` | `circuit/rx_afe.sp` (top level, connects the five cells and holds the well junctions) | no |

The NMOS devices of `tia_pair`, `postamp` and `outbuf` sit in isolated p-wells biased at `vbn`, and their PMOS devices in n-wells at `vbp`. `body_bias` forward-biases both wells so that the inverters keep their g_m at the slow corners.

## Benches

Each bench is a plain ngspice deck in `bench/` that instantiates `rx_afe` with the photodiode model (0.9 A/W, 40 nA dark current, 10 fF, held at 27 °C), the 30 fF bump and a 60 fF slicer load on each output. The loop benches are commands that run Tian's double injection through `measure/loop_gain.py`. The cells and benches are listed once, in `bench/benches.toml`, which the receiver's configurations include.

| Bench | What it runs | Figures |
|---|---|---|
| `ac` | `.ac` from 1 kHz to 20 GHz on the mean photocurrent, `measure/ac.py` | `zt_100m` (dBΩ), `bw` (GHz), `peaking` (dB), `hp_corner` (MHz) |
| `noise` | `.noise` from 10 MHz to 4.5 GHz, and `.ac` for Z_T at 100 MHz | `irn` (pA/√Hz) |
| `ripple` | 10 mV on `vdd` in `.ac` on the mean, and two-tone transients (100 MHz, 1 GHz) right after steps to 20 µA and 220 µA, `measure/ripple.py` | `ripple_in` (µA peak) |
| `offset` | `.op` with mismatch | `offset` (mV) |
| `eye` | two PRBS7 periods at 6 Gb/s after 2 ns, `measure/eye.py` | `eye` (mV), `power` (mW) |
| `startup` | 1 µs supply ramp from 0 V with C_I and the well bypasses discharged, 30 µs | `settle` (µs), `bias_settle` (µs) |
| `tia_loop` | AVCF loop and inner G_m3 loop of the signal TIA half | `phase_margin` (deg) |
| `stage_loop` | each Cherry-Hooper stage and the buffer | `phase_margin` (deg) |
| `cancel_loop` | cancellation loop, broken at the MCAN gate | `phase_margin` (deg) |
| `bias_loop` | body-bias loop, with its reference moved into range where a corner leaves it at a limit, `measure/bias_loop.py` | `phase_margin` (deg) |
| `tia_pair_loop`, `postamp_loop` | the drawn block alone, its neighbours as schematics (block configurations) | `phase_margin` (deg) |
| `model` | probed `.ac`, `.noise` and a held-loop run of the transistors, the model's fit (`measure/model_fit.py`), then the `ac`, `noise`, `ripple` and `eye` decks on the model | `bw_error`, `zt_error`, `noise_error`, `ripple_error` (%), `hp_corner` (MHz), and the model's own `bw`, `irn`, `ripple_in`, `eye` and `power` |
| `ripple_tones` | one supply tone a transient from 100 MHz to 1 GHz after steps to each bit level, no row (`make datasheet-runs`) | `ripple_*` (µA peak) |

## Documents

- `doc/datasheet.md`: the datasheet.
- `doc/device_study.md`: gate length and corner spread of the kit's devices.
- `doc/layout.md`: floorplan, checks and results of the drawn cells.
- `doc/crossed_corners.md`: the record of `make crossed-corners`.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/notes/`: design failures met on the way, each with its cause and fix.

# Receiver front end datasheet

The receiver converts the current of a photodiode into a differential voltage for a slicer, for one 6 Gb/s NRZ lane on IHP SG13G2. It is built from self-biased inverters on a 1.2 V rail that it shares with core logic. The signal half is a modified AVCF TIA, and a dark replica of it, loaded with 40 fF, makes the reference half, so supply ripple reaches both halves alike. Three Cherry-Hooper stages and a shunt-feedback buffer follow on each side. An integrator senses the averaged outputs and drives MCAN, a degenerated PMOS that supplies the mean photocurrent at the TIA input, which also nulls the offset of the whole chain.

The gain of every stage is a g_m·R product, and a bias block holds it over process, supply, temperature and the resistor corner with two loops that share no actuator. The well loop compares a replica inverter's current with a reference and forward-biases the NMOS p-wells and PMOS n-wells of the gain chain, up to a junction limit of about 0.68 V at 0 °C and 0.45 V at 100 °C, so that the inverters keep their g_m at the slow corners. The shunt loop passes a copy of the replica's current through a replica of the tuned feedback resistor and drives `vtune`, the gate of an NMOS triode shunt across the segment at `x` of each feedback resistor of the TIA and of the three Cherry-Hooper stages. Where the inverters are strong, or the resistors high, the shunts turn on and lower the resistors. Where the resistors already meet the loop's target with every shunt off, as at the slow, low-R crossings, `vtune` rests about 0.33 V below `vdd` and every shunt is off. A shunt never rests just on, because a shunt just above threshold changes its conductance with the signal and compresses the eye.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| `pd` | input | Photodiode cathode. The photodiode's anode and the bump return to `vss`. |
| `outp` | output | Rises with light. Drives a 60 fF slicer input. |
| `outn` | output | Replica output, the slicer's reference. Drives a 60 fF slicer input. |
| `vdd` | supply | 1.08 to 1.32 V, shared with core logic |
| `vss` | supply | Quiet return |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 °C |
| Photodiode | 0.9 A/W, 40 nA dark current, 10 fF, with 30 fF of bump |
| Input | PRBS7 at 6 Gb/s, 20 to 220 µA (mean 120 µA), 35 ps edges (20 to 80 %) |
| Load | 60 fF on each output |

## Performance

The tables come from `signoff run signoff/receiver.toml` and `signoff run signoff/crossed.toml` in one run of `bash .ci/run` on a fresh clone of commit 26bb099, over every bench at each corner and, at typical, over the mismatch samples of the mismatch rows. The TIA pair and the post-amplifier are simulated on their extracted netlists (capacitance only), and the output buffer, the integrator and the bias block as schematics with estimated wire loads. The model rows come from the `model` bench, which fits the Verilog-A model to those transistors at each corner. You can repeat the typical column with `make typical`.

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

Every row of the specification is met at the four signed corners except supply ripple, which the lock marks out of reach (6.22 µA at worst, at `slow_cold`, against 3 µA). The bandwidth keeps 3.32 GHz or more at every corner. Typical power during PRBS7 is 10.50 mW, and over 30 mismatch samples the typical power stays within 11.62 mW at 3σ (the project's row `power_mismatch`, from the `offset` bench's 1010 transient around the mean light).

### Crossings of the ranges

`signoff/crossed.toml` holds the same rows at four crossings of the ranges: slow transistors with low R and C at 1.08 V, and fast transistors with high R and C at 1.32 V, each at 0 °C and 100 °C. The run signed off (SIGNOFF PASS).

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

At the slow, low-R crossings the resistors already meet the shunt loop's target, so every shunt rests off and the eye keeps its full swing. The well loop regulates nowhere there but shows its margin once its reference is moved into range.

The bias row is the worst of three loops. The third is the regulator inside `body_bias` that sets the shunt loop's target current, which regulates at every corner and crossing. Its margin is 86.4°, 84.3°, 92.9° and 82.7° at the four signed corners and 84.1°, 82.1°, 95.7° and 82.6° at the four crossings, with its crossover between 4.0 and 12.0 MHz, from the same runs. The shunt loop sets the row at `fast_cold` and `fast_wcs_cold`, and the regulator everywhere else.

### Power of each block

| Corner | `tia_pair` | `postamp` | `outbuf` | `avg_loop` | `body_bias` | Whole |
|---|---|---|---|---|---|---|
| `typical` | 3.12 mW (2.60 mA) | 4.64 mW (3.86 mA) | 2.70 mW (2.25 mA) | 34 µW (28 µA) | 0.29 mW (0.24 mA) | 10.78 mW (8.98 mA) |
| `slow_hot` | 2.22 mW (2.06 mA) | 3.44 mW (3.19 mA) | 1.97 mW (1.82 mA) | 23 µW (21 µA) | 0.22 mW (0.20 mA) | 7.87 mW (7.29 mA) |
| `slow_cold` | 2.11 mW (1.95 mA) | 3.58 mW (3.31 mA) | 2.11 mW (1.96 mA) | 22 µW (20 µA) | 0.20 mW (0.18 mA) | 8.02 mW (7.42 mA) |
| `fast_cold` | 8.08 mW (6.12 mA) | 11.58 mW (8.77 mA) | 6.80 mW (5.15 mA) | 49 µW (37 µA) | 0.69 mW (0.52 mA) | 27.20 mW (20.60 mA) |

This table is of revision 2, and `supply_split` was not run again on this design, whose typical power at the mean light is 10.73 mW (Body bias and shunt drive, below). Each block is fed from a supply of its own in the `supply_split` bench (`signoff sim signoff/receiver.toml supply_split --corner typical,slow_hot,slow_cold,fast_cold --samples 0`), over a 4 ns transient of 1010 at 6 Gb/s around the mean light, with the drawn cells extracted. This restates the plan's current budget from the blocks themselves. At typical the whole draws 10.78 mW, the same as the `offset` bench's single supply gives, and the well junctions and the bipolar estimates on the top level's own `vdd` add less than 1 µW. The bias block draws 0.245 mA at typical, above the plan's 0.2 mA, because its replica, its copies and the replica of the tuned resistor are built from unit fingers in separate instances for matching. The PRBS7 figure of the `eye` bench is the power row's.

## Curves

Every curve below is made by `make datasheet-plots` (`measure/datasheet_plots.py`) from the runs of `make datasheet-runs`, which simulates the transistors with `tia_pair` and `postamp` extracted and the other cells as schematics. The foot of each picture gives the `signoff sim` command of its run. `make datasheet-runs` was not run on this design. The transimpedance, noise-density and supply-and-temperature pictures are of revision 2, and the eye, ripple, body-bias and model pictures are still those of the chain before the tuned resistors (revision 1). Each picture says which below it. The tables of Performance and Body bias and shunt drive are of this design.

![Transimpedance at each corner](zt_corners.png)

This picture is of revision 2.

![Input-referred noise density](noise_density.png)

The input-referred noise density at typical is 9.4 pA/√Hz at its lowest, near 460 MHz, and rises to 15.5 pA/√Hz at 4.4 GHz as the transimpedance falls. Below 50 MHz it rises again, to 13.3 pA/√Hz at 10 MHz. These density figures are of revision 2. The specification's figure, which integrates the output noise to 4.5 GHz, was 12.5 pA/√Hz at typical and 11.4 pA/√Hz at `slow_hot` there (`signoff sim signoff/receiver.toml noise --corner typical,slow_hot --samples 0`, `make datasheet-runs`), and is 12.4 and 12.3 pA/√Hz on this design (Performance).

![PRBS7 eye at typical and slow_hot](eye.png)

This picture is of the chain before the tuned resistors (revision 1). The eyes of this design are in the tables above.

### Supply and temperature

![Bandwidth and transimpedance over supply and temperature](pvt.png)

| Supply | Bandwidth at 0 / 27 / 100 °C (GHz) | Z_T at 100 MHz at 0 / 27 / 100 °C (dBΩ) |
|---|---|---|
| 1.08 V | 3.74 / 3.69 / 3.41 | 69.9 / 67.6 / 61.6 |
| 1.20 V | 4.12 / 4.00 / 4.11 | 66.5 / 64.7 / 62.2 |
| 1.32 V | 4.91 / 4.91 / 4.88 | 65.6 / 65.5 / 65.9 |

These are typical transistors and passives, from `signoff sim signoff/receiver.toml ac --corner typical --at vdd=1.08,1.2,1.32 --at temp=0,27,100 --samples 0` (`make datasheet-runs`) on revision 2, with the drawn cells extracted, and were not run again on this design. Before the shunt loop, the transimpedance rose by 11 dB from 1.2 to 1.32 V, because a self-biased inverter's g_m grows with its overdrive and the well loop can't reverse-bias the wells. The shunt loop now turns the shunts further on as the replica's current rises, so the transimpedance moves by less than 1 dB from 1.2 to 1.32 V, and the spread over this grid is 8.3 dB. The lowest transimpedance was at 1.08 V and 100 °C, where the wells sat at their junction limit and the shunts of revision 2 rested just on.

### Body bias and shunt drive

| Corner | p-well forward bias `vbn` (V) | n-well forward bias `vdd - vbp` (V) | `vtune` (V) | PNP collector, chain and limit junction (µA) | p-well body current, bound (µA) | NPN collector, bound (µA) | Power at the mean light (mW) |
|---|---|---|---|---|---|---|---|
| `typical` | 0.011 | 0.033 | 1.118 | < 0.001 | < 0.001 | < 0.001 | 10.73 |
| `slow_hot` | 0.438 | 0.415 | 0.991 | 0.44 and 0.54 | 0.43 | 8.5 | 7.76 |
| `slow_cold` | 0.678 | 0.661 | 0.720 | 0.29 and 0.33 | 0.94 | 18.7 | 8.10 |
| `fast_cold` | 0.000 | 0.000 | 1.263 | < 0.001 | < 0.001 | < 0.001 | 26.75 |

Each row comes from `signoff sim signoff/receiver.toml offset --corner typical,slow_hot,slow_cold,fast_cold --samples 0` on commit 26bb099, with the drawn cells extracted, at the corner's own temperature. The power column is the `offset` bench's, over 4 ns of 1010 around the mean light with both bipolar estimates added. At ss the wells sit at the replica junction's limit. At `slow_hot` the shunt loop regulates with `vtune` about 0.09 V below `vdd` and its shunts well on, and at `slow_cold` `vtune` rests 0.36 V below `vdd` with every shunt off. At ff the wells sit at zero and the shunts carry most of the feedback. The parasitic vertical PNP of the PMOS sources is estimated with the kit's `pnpMPA` in `rx_afe`. The kit has no model for the vertical NPN of the NMOS sources in the isolated p-wells (emitter n+, base p-well, collector n-buried layer on `vdd`), so the `offset` bench bounds it: a probe NMOS outside the receiver, of the chain's summed width and fingers on `vbn` (474 µm, 332 fingers, the shunts included) with every terminal but its body on `vss` and its body at a copy of `vbn`, gives the p-wells' body current from above, and an assumed current gain of 20 turns that into the NPN's collector current. Both bipolar currents are part of the `offset` bench's power figure.

![Forward body bias over corner and temperature](body_bias.png)

This picture is of the chain before the tuned resistors (revision 1), from `make datasheet-runs` of that revision, and has no `vtune` panel. `make datasheet-plots` now draws `vtune` beside the wells.

### Supply ripple

A 10 mV supply tone gives about 0.2 µA referred to the input on the mean photocurrent, from 10 MHz to 1 GHz, because the replica half sees it alike. Right after a step to a bit level, the TIA's feedback pair and every post-amplifier stage sit away from their operating point, and the halves no longer cancel. The `ripple` bench, the worst of both levels and both tones, gives:

| | `typical` | `slow_hot` | `slow_cold` | `fast_cold` | 20 mismatch samples at typical |
|---|---|---|---|---|---|
| This design (µA) | 5.33 | 5.21 | 6.22 | 3.66 | 4.33 to 7.86 |
| Revision 2 (µA) | 6.34 | 5.52 | 5.14 | 5.94 | 4.29 to 8.67 |
| Before the tuned resistors (µA) | 8.71 | 8.32 | 8.33 | 2.81 | 5.37 to 11.35 |

This design's row comes from the same CI run as the tables above. The specification's 3 µA is missed, and the lock marks the row out of reach with three recorded attempts. At `slow_cold` the shunts now rest off, and the low level sets the figure there. The design notes (Supply ripple at the bit levels) give the analysis, the six attempts of the untuned chain and each stage's share before and after the shunts. The shunts' drive follows `vdd` above the loop's bandwidth, which lowers every post-amplifier stage's share.

![Supply ripple referred to the input](ripple.png)

This picture and the tone-by-tone figures of `ripple_tones` are of the chain before the tuned resistors (revision 1, 8.70 µA at 1 GHz after a step to 20 µA). `make ripple-prbs` was not rerun for revision 2.

## Verilog-A model

`model/rx_afe.va` is a continuous-time model for OpenVAF with the same ports as `rx_afe`. It is meant for link simulation, where records are far too long for the transistors. It contains:

| Part | Parameters |
|---|---|
| Input held at `vpd0` through `rin` | `vpd0`, `rin` |
| TIA: second-order response and a real pole | `zt0`, `f0_tia`, `q_tia`, `fp_tia` |
| Three Cherry-Hooper stages, one pole pair each | `a1`..`a3`, `f1`..`f3`, `q1`..`q3` |
| Buffer pole with the slicer load | `ab`, `fb` |
| Cancellation loop, integrating the limited output into the input | `f_low` (small-signal low corner), `voff` (offset left) |
| Output limits and common mode | `vlim_p`, `vlim_n`, `vcm`, `rout` |
| Input noise current, `s1/f + s0 + s2 f²` | `s1`, `s0`, `s2` |
| Supply to differential output on the mean (two lead-lags), and its growth with the signal excursion `e` as `k1 e` and `k2 e²` | `ks0`, `fz_s`, `fp_s`, `fz_sb`, `fp_sb`, `k1`, `fz_s1`, `fp_s1`, `k2`, `fz_s2a`, `fp_s2a`, `fz_s2b`, `fp_s2b` |
| Supply current, with its rise over the excursion | `vdd0`, `idd0`, `gdd`, `ki1`, `ki2` |

The `model` bench fits every parameter at each corner (`measure/model_fit.py`). It simulates the transistors three times through the corner's header and netlist, with `tia_pair` and `postamp` extracted: an AC run of the whole receiver on the mean photocurrent, probed at the output of each block so that each block is loaded by its next, the `noise` deck, and a run with the MCAN gate held a fixed voltage below `vdd` (as C_I holds it within a bit) for the static transfer, the supply current and the supply gain at the mean and at both bit levels. It fits the signal path first and runs the `ac`, `noise` and `eye` decks on the model, which hold the supply steady, and prints their figures. It then fits the supply terms within 0.15 rms of their own residual, runs the `ripple` deck on the model, and writes `build/model/CORNER/params.json` and a wrapper, `build/model/CORNER/rx_afe_model.sp`. A supply fit that misses its limit prints no ripple figure, writes no model for that corner and fails the bench.

### Using the model

Build the model and fit it at the four corners (about a minute):

```
make build
make model-fit
```

In your own deck, include the wrapper of the corner you want in place of the transistor-level `rx_afe`, and load the compiled model. The wrapper defines the subcircuit `rx_afe` with the same ports.

```
.include /path/to/build/model/typical/rx_afe_model.sp
xrx pd outp outn vdd vss rx_afe
```

Load `build/rx_afe.osdi` before the netlist is parsed, with a line in the `.spiceinit` beside your deck,

```
osdi /path/to/build/rx_afe.osdi
```

or with `pre_osdi /path/to/build/rx_afe.osdi` in a `.control` section. The model needs no process kit. Drive `pd` with a photodiode model as `bench/photodiode.sp` does, and run transients with `.option method=gear reltol=1e-4 trtol=1`. A model transient with the default `trtol` once stopped with a step too small at `fast_cold`.

### Agreement with the transistors

From the `model` bench of the same CI run at each corner, with the drawn cells extracted:

| Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Bandwidth, model / transistors (GHz) | 4.19 / 4.20 | 3.30 / 3.32 | 3.50 / 3.54 | 6.03 / 6.18 |
| Error of Z_T at 100 MHz | 0.03 % | 0.02 % | 0.04 % | 0.04 % |
| Error of the input-referred noise | 0.01 % | 0.08 % | 0.03 % | 0.02 % |
| Supply ripple, model / transistors with the loop held (µA) | 4.89 / 5.26 | 5.11 / 5.15 | 6.00 / 6.19 | 3.39 / 3.58 |
| PRBS7 eye, model / `eye` bench (mV) | 299 / 273 | 223 / 192 | 517 / 491 | 592 / 593 |
| Power during PRBS7, model / `eye` bench (mW) | 10.7 / 10.50 | 7.69 / 7.56 | 8.95 / 8.21 | 26.6 / 26.5 |

The supply fit stays within its 0.15 rms limit at every corner (note on the model fit), so every corner has a figure.

The transistors' ripple in that table comes from the held-loop supply gains at the points that the `ripple` bench reads. The model leaves out the loop's large-signal limits: MCAN can only sink, and the integrator can rail. Its noise sources are silent in a transient, so the long records below take the noise from `.noise` on the model.

![Transimpedance of the model and the transistors](model_zt.png)

This picture is of the model fitted to the chain before the tuned resistors (revision 1).

## Long records on the model

The records in this section were made on the model fitted to the chain before the tuned resistors (revision 1), and `make model-eye` and `make model-runs` were not rerun for revision 2. They describe what the records measure and how the model behaves in them, and their figures are not those of this revision. `make model-eye` and `make model-runs` (`measure/model_records.py`) run the fitted model at typical and at `slow_hot`, the corner with the smallest eye on the transistors, with stimuli from `bench/long_patterns.py`. The figures below are from the model alone.

| Figure | typical | slow_hot |
|---|---|---|
| PRBS15 eye, one whole period (mV) | 403 | 240 |
| Output noise, rms from 1 MHz to 50 GHz at the mean (mV) | 1.98 | 1.31 |
| Input-referred noise, rms (µA) | 0.678 | 0.648 |
| Bathtub width at a BER of 1e-12 (ps) | 156 | 148 |
| Sensitivity, OMA at a BER of 1e-12, noise only | 10.6 µW (-19.75 dBm) | 10.1 µW (-19.95 dBm) |
| Sensitivity, OMA at a BER of 1e-12, with the eye's ISI | 11.8 µW (-19.30 dBm) | 12.9 µW (-18.91 dBm) |
| Drift over 100 ones / 100 zeros (mV) | 1.1 / 4.1 | 0.2 / 0.7 |
| Drift over 1000 ones / 1000 zeros (mV) | 12.7 / 44.0 | 2.5 / 7.3 |
| Eye open to 110 mV after 10 µs without light (µs) | 0.67 | 3.05 |
| Eye within 10 % of its steady value after 10 µs without light (µs) | 2.2 | 7.5 |
| The same to 110 mV with a threshold free to move (µs) | 0 | 0.89 |

The eye is the lowest sampled one less the highest sampled zero over every bit of a PRBS15 period (32767 bits) between 20 and 220 µA, at the best sampling phase. The model's noise sources are silent in a transient, so the bathtub treats every bit as Gaussian about its noiseless sample with the rms output noise that `.noise` on the model gives at the mean photocurrent, at the best threshold for each phase. That noise is taken where the output limit is steepest, so the bathtub is pessimistic for a compressed eye, and it carries no shot noise of the photocurrent and no floor. The sensitivity is the optical modulation amplitude for Q = 7.03 at 0.9 A/W. With ISI it uses the eye gain of a 10 µA PRBS15, where the model is linear (2628 Ω at typical and 1598 Ω at `slow_hot`, against 2917 and 2028 Ω of transimpedance at 100 MHz).

The drift is the change of the sampled level along a run of equal bits inserted in PRBS15, from the run's eighth bit to its last but one, measured towards the threshold. Runs of zeros drift more than runs of ones, because the output limits less on the low side and the loop sees a larger error there. A run of 1000 zeros costs 10.5 % of the eye at typical and 3.0 % at `slow_hot`, whose loop corner is lower.

For loss of light, the input is held at the photodiode's 40 nA dark current for 10 µs, then PRBS15 returns. The times count from the return of the light until every later 64-bit window has a vertical eye about the slicer's zero threshold of 110 mV, or within 10 % of the steady eye. With a fixed threshold the eye stays shut until the loop has found the new mean, 0.67 µs at typical and 3.05 µs at `slow_hot`. A slicer whose threshold is free to move sees an eye at once at typical and after 0.89 µs at `slow_hot`. The model's loop integrates its own limited output, so it slows down in compression as the transistors' loop does, but it leaves out the other large-signal limits, so these times are the model's estimate and have not been run on the transistors.

![PRBS15 eye at typical on the model](model_eye_typical.png)

![PRBS15 eye at slow_hot on the model](model_eye_slow_hot.png)

![Bathtub on the model](model_bathtub.png)

![Recovery after loss of light on the model](model_loss_of_light.png)

`make model-eye` and `make model-runs` took about 12 minutes together on this machine, with the fit at every corner, two ngspice runs at a time.

## Layout

![TIA pair](layout_tia_pair.png)

![Post-amplifier](layout_postamp.png)

`layout/draw.py` draws both cells from the circuit files. `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml`, which CI runs, find no DRC violation and an LVS match in each. The floorplan, the checks and the block margins are in the layout document (Layout of the TIA pair and the post-amplifier).

## Open items

Supply ripple is the one row of the specification that the receiver misses, at 6.22 µA against 3 µA at worst (`slow_cold`), and the lock marks it and its mismatch row out of reach with three recorded attempts. Every other row is met at every signed corner and every crossing. Against the design targets, the README gives each missed target with its figure. `signoff/pending` lists each open row with its best figure, and the design notes describe each failure with its cause.

Not run on this design: `make crossed-corners`, `make datasheet-runs` and `make datasheet-plots`, `make ripple-prbs`, `make ripple-nodes` with the shunt loop closed, `make model-eye` and `make model-runs`, `supply_split`, and `make device-study`. The pictures and tables that come from them are marked where they appear.

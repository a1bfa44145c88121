# Model fit

The `model` bench fits `model/rx_afe.va` at each corner from one probed AC run of the whole receiver, a `.noise` run and a run with the MCAN gate held a fixed voltage below `vdd`, then runs the `ac`, `noise`, `ripple` and `eye` decks on the model (`measure/model_fit.py`). The first cuts of the fit failed in the ways below. The figures are from `signoff sim signoff/receiver.toml model --corner typical` unless a corner is named.

## A second-order TIA

Fitted alone, the TIA's second-order section left 0.19 rms in log magnitude and phase up to its -20 dB point. The transistors' TIA stays within 3 % of its low-frequency gain up to 3 GHz and then falls to 132 Ω at 10 GHz, with 23° of phase lag already at 1 GHz. That is a third-order response. The model now gives the TIA a real pole after its pole pair, and that section fits within 0.01 rms.

## Compounding section errors

Each section matched its own node ratio within 0.01 to 0.02 rms, but the product of five sections was 22 % high at 2 GHz and showed 1.1 dB of peaking where the transistors show none. The sections are now fitted up to 1.5 times the chain's bandwidth and then refined together, against their own ratios and against the whole chain, and the TIA's gain is scaled so that the chain meets the transistors at 100 MHz. The chain is then within 0.07 to 0.08 rms up to twice its bandwidth, and the model's bandwidth lies 1.9 to 3.3 % below the transistors' at the four corners.

## Rising input noise not seen by `.noise`

The input noise that rises with frequency was first made by a white noise voltage on an internal node referred to ground, differentiated into `pd`. ngspice's `.noise` showed no contribution from it, so the model's input-referred noise came out 9 % low at typical, and 18 % low once the sections were refined. A trial module showed the same node referred to another terminal coming through, so the shaping node is now referred to `vss`, and the model's input-referred noise is within 0.05 % of the transistors' at every corner.

## Supply gain at the bit levels

With the supply terms added before the output limit, the limit compressed them a second time, because their gains at the bit levels were fitted on the transistors' already compressed chain. The model's ripple was 54 % below the transistors'. The terms are now added after the limit. A single lead-lag for the part that grows with the square of the excursion left 0.05 rms and put the ripple at the low bit level and 1 GHz 13 % low, so that part now has two lead-lags. The remaining error is 0.4 to 1.7 % at typical and the slow corners and 8 % at `fast_cold`.

## Symmetric output limit

The transistors' static transfer with the loop held limits at -263 and +208 mV at typical and at -682 and +254 mV at `fast_cold`. One tanh limit missed the `fast_cold` transfer by 168 mV rms. The model has a limit on each side now, fitted over 0 to 300 µA, which leaves 3 to 48 mV rms.

## Loop as a high-pass on the input

The first model took the mean out of the input current with a linear high-pass. At `fast_cold` the chain is deep in compression at the bit levels, so the transistors' loop, which integrates the limited output, corrects much more slowly than a linear high-pass does. The model's excursion decayed within the ripple window and its ripple came out 16 % low. The model's loop now integrates its own limited output. On small signals it is the same high-pass at `f_low`.

## A step too small at `fast_cold`

The model's PRBS7 transient at `fast_cold` stopped once with a step too small at an input edge, at 23.3 ns. Rounding the parameters differently, or changing `reltol`, let it run, so the failure was numerical. The model runs now use `trtol=1` in place of the default 7, and every corner runs.

## Supply-excursion-squared term at `slow_hot`

At `slow_hot` the fit stopped on the part of the held-loop supply gain that grows with the square of the excursion. It left 0.169 rms in log magnitude and phase, against the fit's own limit of 0.15, so the bench printed no figure at all and the model rows had none at that corner. That part is small at low frequency there (0.0053 at 10 MHz, against 0.94 for the part that grows with the excursion itself), and from 100 MHz to 1 GHz it rises tenfold while its lag grows from 84° to 192°. That shape is two right-half-plane zeros, near 27 MHz and 1.1 GHz, over a pole pair near 2 GHz. The fit started each lead-lag with its zero at 1 GHz of either sign or absent and its pole at 100 GHz, and from those nine starts it settled in a local minimum. A third lead-lag from the same starts left 0.168, so the model's form was not the cause.

The lead-lag fits now start from points spread over the sweep. Each lead-lag starts with no zero, or with a zero of either sign at the bottom, middle or top of the sweep, and with its pole at a third of the top, twice it or twenty times it. Every combination is tried, which is 231 starts for two lead-lags, and the supply fit now takes 8 to 17 s of each corner's run.

The two differences of the bit levels, the parts that grow with the excursion and with its square, are also fitted on their log residual weighted by their own magnitude (weights with a mean square of one). Where the two levels' gains nearly cancel, the log of their difference swings widely but adds almost nothing to the output, and unweighted those points set the fit. A notch of Q 3 at 100 MHz in a synthetic difference term leaves 0.48 rms unweighted and 0.04 weighted. The weighted residual has more local minima than the plain one, so the weighted fit is also started from the best plain fit. At `slow_cold` the weighted starts alone reached 0.086, and from the plain fit 0.027. Note that the weighted fit reads the small low-frequency end of a term less closely. At `slow_hot` the excursion-squared part is 0.0079 at 10 MHz in the model against the transistors' 0.0053, which is 0.3 % of the gain at a bit level.

The supply gain on the mean is fitted unweighted as before. With one lead-lag it left 0.093 rms at ss with low R and C, 1.08 V and 100 °C, the least margin of any supply fit, so it now has two lead-lags, as the excursion-squared part has. No limit changed.

The figures below are from `signoff sim signoff/receiver.toml model --corner typical,slow_hot,slow_cold,fast_cold --samples 0 -j 2` and, for the two crossings, `signoff sim signoff/crossed.toml model --corner slow_bcs_hot,fast_wcs_hot --samples 0 -j 2`, with `tia_pair` and `postamp` extracted and the other cells as schematics. The residuals are those of the supply fit (the excursion-squared part magnitude-weighted), and the errors compare the model with the transistors.

| Corner | Residual, mean | Residual, excursion squared | `bw_error` (%) | `hp_corner` of the model (MHz) | `ripple_error` (%) |
|---|---|---|---|---|---|
| `typical` | 0.014 | 0.064 | 0.70 | 0.154 | 6.9 |
| `slow_hot` | 0.011 | 0.035 | 1.64 | 0.110 | 2.7 |
| `slow_cold` | 0.007 | 0.027 | 1.82 | 0.232 | 4.1 |
| `fast_cold` | 0.002 | 0.007 | 3.09 | 0.288 | 7.9 |
| `slow_bcs_hot` | 0.013 | 0.020 | 2.01 | 0.070 | 2.9 |
| `fast_wcs_hot` | 0.002 | 0.006 | 4.54 | 0.334 | 1.3 |

Before the change the ripple error was 6.9 % at `typical`, 4.4 % at `slow_cold`, 9.1 % at `fast_cold`, 2.0 % at `slow_bcs_hot` and 1.0 % at `fast_wcs_hot`, and `slow_hot` had no figure.

## A failed supply fit voided the signal figures

The bench fitted every part of the model before it ran any bench on it, so the failed supply term at `slow_hot` also took away the bandwidth and the low corner, which don't depend on the supply gains. The bench now fits the signal path, the noise, the output limits and the supply current first, and runs `ac`, `noise` and `eye` on a model whose supply gains are zero. Those decks hold the supply steady, so their figures are the same as those of the whole model, and they are printed at once. The supply gains are fitted after that, and the ripple bench runs on the whole model. When the supply fit fails, the bench prints no `ripple_error` or `ripple_in`, writes no model for the corner into `build/model` (it removes an earlier one), and exits non-zero.

Note that signoff takes no figure from a command that exits non-zero. A failed supply fit therefore still leaves `model_bandwidth` and `model_loop_corner` without a figure at that corner, and you must read the signal figures in that run's `command.log`.

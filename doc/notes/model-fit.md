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

# Slow corners of the first cut

The first cut is sized at typical. At `slow_hot` and `slow_cold` the whole receiver stops working, for reasons that the device study predicted.

## Failure

The sign-off run on the schematic gives, at `slow_hot`, 34.6 dBΩ, 1.35 GHz, 90.9 pA/√Hz and a closed eye, and at `slow_cold` a latched operating point with -24.2 dBΩ and 10.4 dB of peaking.

## Cause

Three effects add up.
- At `slow_cold` the inner G_m3 loop of the TIA has the wrong sign. A_v = G_m2 R_FB - G_m2/G_m3 changes sign when G_m3·R_FB falls to about 1, and G_m3 falls to 0.28 of typical there, so the operating point latches (see the note on the TIA's forward-gain window).
- At `slow_hot` every inverter's g_m/2πC_in falls to half of typical, and the TIA half alone reaches only 1.4 GHz.
- MCAN is held by R_C, and at both slow corners it tops out at about 110 µA with `vcan` at 0.1 V, short of the 120 µA mean. The cancellation loop then runs out of range, the signal half is left off balance and the post-amplifier saturates.

## Fix

The device study shows that sizing can't recover the g_m lost at the slow corners within 12 mW, so the fix is the PMOS well-bias loop that the architecture plan names as its fallback, together with a lower R_C or a wider MCAN once the noise budget allows it. Until then every row that fails at the slow corners stands on the pending list with its figure.

## Later change

With both wells forward-biased at 0.45 V (`slow_hot`) and 0.65 V (`slow_cold`), the chain sized for those corners meets every row but the supply ripple at both slow corners on the schematic. The figures and sizes are in the note on the chain sized for the well-biased corners.

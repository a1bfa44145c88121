# Loop breaks after the split feedback resistors

## Failure

After the gain chain was resized, the block loop benches gave no value at any corner. `tia_pair_loop` stopped with "gm3: no rsil terminal on tiap next to xsig_x", and `postamp_loop` with "ch1: no rppd terminal on p1 next to xp1_x".

## Cause

The benches find the feedback resistor in the flat extracted netlist by its model and by the net at its far end. R_FB and each R_F are now a silicided part from out to a new node `xf` and a high-resistance part from `xf` to x, so no resistor joins out to x any more, and the post-amplifier's R_F is no longer `rppd`.

## Fix

The extracted forms of the breaks now select the `rsil` terminal on out whose other end is `xsig_xf` (TIA) or `xp1_xf`, `xp2_xf` and `xp3_xf` (post-amplifier stages). The schematic forms, which name `xrfb` and `xrf` by instance, were already right. The same change was made to the receiver's `tia_loop` and `stage_loop` benches.

# vtune MIM of the post-amplifier out of room

## Failure

With 30 µm shunts in every stage, `make layout` stopped with `xcvt: 5 x 5.8 um does not fit above the first stage's shunt`, both in the substrate drawing and, after the shunts moved into their own isolated p-wells, with 6.93 µm free where the MIM and its clearances need 7.0 µm.

## Cause

The MIM stands in the corner above the first stage's shunt, below the `vtune` top line, whose height was set by the last feedback row alone. The larger shunts and their boxes filled that corner.

## Fix

The top line is now placed at least the MIM's length and its clearances above the first stage's box, which raised it by 0.07 µm. The MIM keeps its 5 × 5.8 µm size, and DRC and LVS pass.

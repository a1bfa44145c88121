# Replica MIM shorted to vss

## Failure

The first drawing of `tia_pair` did not match. The LVS match found no `cap_cmim` and reported the replica input `ref` merged into `vss`.

## Cause

The top plate of the 40 fF replica MIM was brought out on TopMetal1 to a TopVia1 on the far side of the capacitor, and its Metal3 return to the `ref` line crossed the via stack that ties the bottom plate down to the vss rail. The Metal3 pad of that stack shorted the two plates, and Magic then found no capacitor.

## Fix

The top plate now leaves on the side of the `ref` line and the bottom plate on the other side, so that the two routes never cross. The TIA pair matches.

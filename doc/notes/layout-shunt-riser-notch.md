# Metal2 notch beside the shunt's x riser

## Failure

With the shunts in their own isolated p-wells, `signoff run signoff/postamp.toml --only lock,drc,lvs,pex` gave six M2.b errors (Metal2 space or notch under 0.21 µm), three in each half at the third stage's x pad (x = ±14.92 µm, y = 23.40 to 23.84 µm).

## Cause

The shunt's drain bus reaches the lower pad of the x part through a Metal2 riser that goes up from the pad. In the third stage the x line lies only 0.42 µm from the pad, so the riser and the via pad of the x jog stood 0.07 µm apart above the 0.3 µm jog wire. Both are x, but the gap is still a notch.

## Fix

A jog shorter than 1 µm is now drawn at the full height of the via pads, which fills the gap. DRC passes with no violation in both cells.

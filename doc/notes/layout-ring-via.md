# Via on the isolbox ring

## Failure

The first DRC run of `postamp` (`signoff run signoff/postamp.toml --only drc,lvs`) gave two V1.c1 errors, one at each end of the block, on the Via1 that ties the isolbox contact ring to the vdd rail. After a first fix the TIA pair still gave V1.c and V1.c1 at its right end only.

## Cause

The via sat at the corner of the ring, whose Metal1 is 0.28 µm wide, so neither side of the via had the 0.05 µm endcap enclosure. Moved onto a straight side, it was placed from the ring's nominal inset (0.51 µm from the outer n-well edge). The `isolbox` PCell snaps its ring to its own grid, and at the TIA pair's length the right side came out 0.1 µm off that inset.

## Fix

The via is placed 1.5 µm below the top corner, on the straight vertical side, and its x comes from the Metal1 of the ring that the PCell drew, not from the nominal inset. Both blocks pass DRC with no violation.

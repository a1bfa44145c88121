# Feedback rows of the post-amplifier after shorter strings

## Failure

With CH1's R_F at 8.8 µm of silicided poly and 1.04 µm of p+ poly and CH2's at 9.4 µm and 1.12 µm (a trial of a lower gain in both stages), `make layout` stopped with `postamp_ch3: the shunt's box runs into a lower feedback row`. Spacing every row from the taller of the two parts of the row below then drew the cell, but `signoff extract signoff/postamp.toml postamp` failed with `the ports vtune and vdd are shorted`.

With the committed sizes (CH1 and CH2 shunts of 20 µm, CH3's feedback inverter of 18 µm) and the row raised only over the upright part, `signoff run signoff/postamp.toml` failed DRC with two M1.b errors (Metal1 space under 0.18 µm) at x = ±27.61 µm, y = 21.71 µm.

## Cause

Each row was spaced from the silicided part of the row below. The p+ poly part stands upright and reaches about 0.7 µm higher, and so does the Metal1 that joins its upper pad to the silicided part at xf. The shorter strings moved CH2's upright part under the left edge of CH3's shunt box. In the committed drawing, the narrower CH3 moved its box over that Metal1 instead, and the ring's Metal1 came within 0.18 µm of it.

Raising every row by that height moved the `vtune` MIM's centre to 0.22 µm from the Metal4 branch that takes `vdd` to CH3's shunt ring. The Metal4 pad of the MIM's top-plate via stack, which is `vtune`, then overlapped that branch.

## Fix

A row is raised above the upright part of the row below wherever the shunt's box would stand over that part or over the Metal1 at xf, which ends at the silicided part's first pad. The box's place along x does not depend on the row, so it is found once from a scratch drawing. The MIM's centre is moved off the middle of its corner, in 0.05 µm steps, until its Metal4 pad is 0.6 µm or more from every ring branch that crosses its via's x. The committed drawing raises only CH3's row, by 0.82 µm, and the cell grows from 34.27 to 35.09 µm in height. `signoff run signoff/postamp.toml --only lock,drc,lvs,pex` passes every check.

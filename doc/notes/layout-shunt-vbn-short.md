# Replica input joined to vbn by the shunt wells' feed

## Failure

With the feedback shunts moved into isolated p-wells of their own, `signoff extract signoff/tia_pair.toml tia_pair` did not match. It reported 19 nets in the layout against 20 in the schematic, with the port `vbn` also holding the replica MIM's top plate and the gates and drains that belong to `ref`.

## Cause

The `vbn` spine that feeds the shunt wells came down the outer edge and reached the block's p-well tap through a Metal3 hop at the tap's height, 2.6 µm into the half. The replica half is the mirror image, and there the `ref` line runs on Metal3 from the 40 fF MIM below the box up to the input track, through that hop.

## Fix

The spine now crosses the block's ring on Metal2 at the tap's height and lands on a Metal1 extension of the tap's outer end, 0.9 µm into the half and clear of every vertical line. `signoff extract` then matched both cells, and `signoff run signoff/tia_pair.toml --only lock,drc,lvs,pex` passed.

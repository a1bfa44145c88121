# Shunt gate on xf in the netlists

## Failure

With the triode shunts drawn, `signoff extract signoff/postamp.toml postamp` did not match. It reported that in the layout the port `vtune` lacked 6 NMOS source/drain terminals and had 6 NMOS gates, and that each schematic net `xf` held an NMOS gate where the layout held a source/drain. `tia_pair` gave the same for its 2 shunts.

## Cause

The kit's `sg13_lv_nmos` takes its nodes in the order drain, gate, source, body. Every shunt line in `circuit/tia_pair.sp` and `circuit/postamp.sp` reads `xmsh x xf vtune vss`, which puts the gate on `xf` and the source on `vtune`. The layout is drawn with the gate on `vtune` and the channel from `x` to `xf`, as the shunts are meant to be. The simulations of those netlists therefore had no triode shunt: each `xmsh` joined `x` to `vtune` through a channel driven from `xf`.

## Fix

Each shunt line now reads `xmsh x vtune xf ...` with its sizes unchanged. With that order, first in a scratch copy of both netlists and then in the committed ones, `signoff extract` matched both cells (32 devices and 9 ports in `tia_pair`, 43 devices and 9 ports in `postamp`), and the planted layout fault failed LVS as it should. The one typical run of the whole receiver made with the old order was discarded, and every figure in the documents comes from runs made after the fix.

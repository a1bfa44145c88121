# Row dummies kept by LVS

## Failure

The first drawing of `postamp` did not match its schematic. `signoff extract signoff/postamp.toml postamp` reported 14 NMOS and 14 PMOS in the layout against 12 of each in the schematic, and four more nets.

## Cause

The dummy at the end of each row had its source and drain strips on the rail, but the Metal1 strap meant to tie its gate bar to the first strip ran beside the bar and never touched it. The gate floated on a net of its own. The LVS match drops a dummy only when its gate, source and drain are all on one net.

## Fix

The gate bar of a dummy now reaches out over its first strip, and the strap joins the two. Both blocks match with every dummy dropped. Note that the extracted netlist still holds the dummies, so they are simulated, off, with their junctions on the rails.

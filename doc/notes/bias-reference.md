# Body-bias reference that followed the supply

## Failure

The first reference of `body_bias` set the sense drop to a fixed fraction of the supply with an `rhigh` divider. With the divider tuned for typical, the `.op` of the whole receiver (scratch run, schematic) left typical at 0.04 V and 0.07 V of forward bias with the loop pushed to its lower end, and `slow_hot` at 0.32 V and 0.35 V, short of its 0.45 V limit, with the error amplifier only partly steered.

## Cause

A target of vdd·(1 - k)/R_s falls by 10 % at 1.08 V, and by the `rppd` rise at the `wcs` corner on top of that. At `slow_hot` it then asked for about what the replica gives at 0.35 V, so that corner regulated inside its range instead of at its limit.

## Fix

The reference is now one PMOS source-gate drop below the supply (`xmref`, fed by `rhigh`). The drop rises with the threshold, so the slow and cold corners ask for more current and the fast corner for less. With R_s = `rppd` w = 0.5 µm, l = 100 µm, typical settled at 0.079 V and 0.118 V, both slow corners at the junction limit and `fast_cold` at 0 V (`signoff sim signoff/receiver.toml offset --corner C --samples 0`, schematic). With the rectified well drive described in the note on unequal forward bias, R_s is l = 104 µm and typical settles at about 0.05 V on both wells.

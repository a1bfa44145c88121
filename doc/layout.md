# Layout of the TIA pair and the post-amplifier

`layout/draw.py` draws `tia_pair` and `postamp` with `klayout.db` and the kit's PCells (library `SG13_dev`). It reads every transistor's `w`, `l` and `ng`, every resistor's `w` and `l` and every MIM's size from `circuit/tia_pair.sp` and `circuit/postamp.sp` when it runs, so a resized device is redrawn without an edit. Placement and wiring are planned by hand in the script. A device added to or removed from a stage needs an edit there.

![TIA pair](layout_tia_pair.png)

![Post-amplifier](layout_postamp.png)

## Floorplan

Both blocks share one floorplan. The signal half is on the left and the replica half is its mirror image about the centre line. Each inverter is a column, with its PMOS above its NMOS, the two gates joined by a Metal3 line and the two drains by another. Metal4 tracks between the rows join the columns, and the poly resistors lie in the substrate above the PMOS row. A dummy with its gate, source and drain on the rail closes the outer end of each device row.

Every NMOS of a block sits in one isolated p-well, drawn by the `isolbox` PCell with its contact ring. The ring is tied to `vdd` at both ends of the block. The p-well is tapped to `vbn` by a strip of raw Activ, pSD, Cont and Metal1 under the NMOS row, and the PMOS row sits in one n-well tapped to `vbp` by an n+ strip above it. A `ptap1` outside the box ties the substrate to `vss`. The rails are Metal2, `vss` inside the box and `vdd` over the PMOS sources.

In `tia_pair` each half holds the feedback pair (MN1, MP1) at the outer end, then G_m2 and G_m3 towards the centre. R_SN lies below the box with its bypass MIM (C_SN) under it, and R_SP lies above the n-well. R_FB is drawn as its two parts in a second row above that. The high-resistance part (`xrfbh`) stands upright near the x line, and the silicided part (`xrfb`) lies along the row towards the centre, joined to it by Metal1 at `xf`. The two ends reach the x and out lines through Metal2 jogs. C_SP lies above R_FB, on the outer side of the R_SP line, and its bottom plate drops to the vdd rail on Metal2 clear of the R_FB row. The feedback pair's gate line (out) is kept 1.6 µm from its drain line (in), and the out track runs two tracks above the in track, because any coupling from out to in works against the pair and costs AVCF margin.

MCAN sits at the outer end of the signal half in an n-well of its own, tapped to its source `cs`, with R_C above it. The dummy MCAN sits at the mirrored place of the replica half, in its own n-well tapped to `cd`, with its gate on `vdd`. The 40 fF replica MIM lies below the replica end of the box, with its top plate on `ref` and its bottom plate on `vss`. `pd` runs on one Metal4 track from the MCAN drain to the feedback pair and the G_m2 gates.

In `postamp` each half holds the three Cherry-Hooper stages from the input at the outer end to the output near the centre. Each stage's R_F has a row of its own above the n-well, the first stage lowest, drawn as the same two-part string as R_FB. The silicided part is longer than its stage, so the string is centred between the stage's x and out lines as far as the half allows, and its Metal2 jogs pass under the Metal3 lines of the other stages.

### Feedback shunts and vtune

The triode shunt of each feedback resistor (`xmsh`, from x to xf) is placed on the outer side of the resistor's high-resistance part, in the substrate above the n-well, so its body is the substrate at `vss`. An upright p+ strip of raw Activ, pSD, Cont and Metal1 beyond it taps the substrate. The source strip next to the resistor takes xf from the upper pad on Metal1, and the drain bus takes x on Metal2 to the lower pad, where the x jog to the x line already starts. A shunt with an odd finger count is mirrored, so a source strip always faces the resistor. The gate bar is on top. The replica half holds the mirror image of every shunt.

`vtune` is a Metal3 line along the top edge of the block. At each outer end it turns down as a spine on the outer side of the shunts and ends at the lowest shunt gate, and a Metal3 branch runs in from the spine to each gate. The spines and branches cross no signal line, because the string of each later stage starts further in than the one below it and every x and out line ends at its own row. A Metal2 spine just outside the vtune spine comes up from the `vss` rail and takes each tap on a Metal1 branch. The port is a Metal1 pad at the middle of the top line.

Each block bypasses `vtune` to `vdd` with a MIM of its own (`xcvt`, top plate on `vtune`) on the signal side, sized to the free corner that holds it: 4 × 10 µm (about 60 fF) in `tia_pair` and 5 × 5.8 µm (about 44 fF) in `postamp`. In `tia_pair` it stands above R_C, and its bottom plate joins the Metal2 drop that takes C_SP to `vdd`. In `postamp` it stands in the corner above the first stage's shunt, and its top plate comes down to the second stage's branch. No `vdd` line of `postamp` lies above the PMOS row, so its bottom plate goes on Metal4 down the outer edge to the `isolbox` ring's `vdd` line. `layout/draw.py` stops with an error when the MIM of `postamp` no longer fits its corner, for example after its shunts grow.

## Ports

Every port is a text label on Metal1 (8/25) in the top cell.

| Cell | Ports |
|---|---|
| `tia_pair` | `pd vcan tiap tian vtune vbp vbn vdd vss` |
| `postamp` | `inp inn outp outn vtune vbp vbn vdd vss` |

## Building and checking

You draw both cells into `build/layout/` with `make layout`, which `make build` also runs. `make layout-pictures` redraws them and writes the two pictures above. The draw step prints the outer size of each block's `isolbox` and the size of the rectangle that has the area and perimeter of the block's vbp n-well. The `isolbox` devices `xisotia` and `xisopost` in `circuit/rx_afe.sp` must carry those sizes (`l` is the width along x, `w` the height), and the collector area and perimeter of `xpnp` there must carry the n-well sizes, because that junction is the n-well's junction to the substrate.

`signoff extract signoff/tia_pair.toml tia_pair` runs the extraction and the LVS match in a few seconds. `signoff run signoff/tia_pair.toml` adds DRC, the loop bench at every corner and the planted fault (`tests/faults/mcan_well_on_vdd.patch`, which straps the n-wells of MCAN and its dummy to `vdd` and must fail LVS). The same holds for `postamp`, which has no fault of its own.

## Results

The shunts and `vtune` were drawn into the cells that had already signed off. Size, area and DRC come from `signoff run signoff/tia_pair.toml --only lock,drc,lvs,pex` and the same run of `signoff/postamp.toml`, in which lock, DRC and extraction passed and LVS failed. LVS fails because every shunt line of `circuit/tia_pair.sp` and `circuit/postamp.sp` puts the gate on `xf` and the source on `vtune` (see the note on the shunt gate on xf). The LVS match and the wiring figure come from the same checks on a copy of both netlists with those lines in the kit's node order (drain, gate, source, body), and on that copy `signoff run signoff/tia_pair.toml --only faults` showed the planted fault applied and failing LVS. With the netlists as committed, the fault check fails too, because LVS fails without the patch as well.

| Cell | Size (µm) | Area (µm²) | Wiring (fF) | DRC | LVS | `isolbox` l, w (µm) | vbp n-well l, w (µm) |
|---|---|---|---|---|---|---|---|
| `tia_pair` | 101.88 × 44.89 | 4573 | 191.2 | no violation | 32 devices and 9 ports match, with the shunt gate on `vtune` | 97.88, 9.99 | 72.7, 8.9 |
| `postamp` | 109.88 × 30.82 | 3387 | 243.9 | no violation | 43 devices and 9 ports match, with the shunt gate on `vtune` | 103.2, 8.49 | 99.2, 6.4 |

The shunts and `vtune` left the `isolbox` and n-well sizes unchanged, so `xisotia`, `xisopost` and `xpnp` in `circuit/rx_afe.sp` keep their values. The cells grew by 4.0 µm (`tia_pair`) and 6.7 µm (`postamp`) in width for the spines and the outer shunts, and `tia_pair` by 1.6 µm and `postamp` by 1.7 µm in height for the top line. Against the cells without shunts (the previous drawing and netlists, extracted with `signoff extract`), each x node carries 0.26 to 0.56 fF more wiring and each xf node 0.35 to 0.48 fF more, from the shunt's drain bus and its jog, and the out, in and `pd` nodes are unchanged within 0.12 fF. No signal node couples more than 0.13 fF to `vtune` (x of the third stage, beside its shunt's gate).

The phase margins below were measured before the shunts were drawn, with `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml` on the extracted cells of that time. They were not rerun, because the shunts in the netlists are not the drawn ones until their node order is fixed.

| Row | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `tia_pair_loop.phase_margin` (deg) | 59.11 | 61.99 | 57.70 | 46.39 |
| `postamp_loop.phase_margin` (deg) | 68.59 | 67.94 | 65.91 | 69.09 |

In those runs the AVCF loop set the TIA pair's margin at every corner (the G_m3 loop stayed above 70 degrees). The third post-amplifier stage's loop gain stayed below unity (-4.5 dB at typical), so its bench printed 180 degrees and the first stage set that row.

The receiver's own benches simulate both drawn cells as extracted and the other cells as schematics. The bandwidth at `slow_hot` and the TIA margin at `fast_cold` and at the fast, hot crossing were close to their limits, and the schematic no longer carries estimated wire loads inside the cells, so all of the drawn wiring shows in them. Keep the wires on `pd`, `x`, `tiap`, `tian` and the stage nodes as short and narrow as they are now, and keep out and in apart on the feedback pair.

## Caveats

- Magic gives all of a rail's diffusion that it can't assign to a transistor to one device on that rail. In the extracted `postamp` a `vdd` dummy carries 137 µm² and 1.18 mm of source junction to `vbp`, and a `vss` dummy 80 µm² and 0.66 mm to `vbn`. In `tia_pair` a `vdd` dummy carries 111 µm² and 0.92 mm to `vbp`, and a `vss` dummy 36 µm² and 0.32 mm to `vbn`. Both `vss` figures rose with the substrate taps of the shunts (from 57 µm² and 26 µm²). All land between a supply and a bypassed well node.
- Magic extracts only about 1 % of the p-well's junction capacitance to its ring, which is why the `isolbox` devices stay in `rx_afe`.
- Only capacitance is extracted, so the resistance of the `vtune` line between `body_bias` and the local bypass MIMs is not simulated.
- The 4 fF that stood in for the `pd` wire on the replica input went with the other estimated wire loads, because LVS can't match it. The extracted `ref` wire and the MIM now carry that side's load.

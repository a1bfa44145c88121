# Layout of the TIA pair and the post-amplifier

`layout/draw.py` draws `tia_pair` and `postamp` with `klayout.db` and the kit's PCells (library `SG13_dev`). It reads every transistor's `w`, `l` and `ng`, every resistor's `w` and `l` and every MIM's size from `circuit/tia_pair.sp` and `circuit/postamp.sp` when it runs, so a resized device is redrawn without an edit. Placement and wiring are planned by hand in the script. A device added to or removed from a stage needs an edit there.

![TIA pair](layout_tia_pair.png)

![Post-amplifier](layout_postamp.png)

## Floorplan

Both blocks share one floorplan. The signal half is on the left and the replica half is its mirror image about the centre line. Each inverter is a column, with its PMOS above its NMOS, the two gates joined by a Metal3 line and the two drains by another. Metal4 tracks between the rows join the columns, and the poly resistors lie in the substrate above the PMOS row. A dummy with its gate, source and drain on the rail closes the outer end of each device row.

Every NMOS of a block's inverters sits in one isolated p-well, drawn by the `isolbox` PCell with its contact ring. The ring is tied to `vdd` at both ends of the block. The p-well is tapped to `vbn` by a strip of raw Activ, pSD, Cont and Metal1 under the NMOS row, and the PMOS row sits in one n-well tapped to `vbp` by an n+ strip above it. The feedback shunts sit in small isolated p-wells of their own beside their resistors (see below). A `ptap1` outside the box ties the substrate to `vss`. The rails are Metal2, `vss` inside the box and `vdd` over the PMOS sources.

In `tia_pair` each half holds the feedback pair (MN1, MP1) at the outer end, then G_m2 and G_m3 towards the centre. R_SN lies below the box with its bypass MIM (C_SN) under it, and R_SP lies above the n-well. R_FB is drawn as its two parts in a second row above that, raised as far as its shunt's box needs to clear R_SP. The p+ poly part at x (`xrfbh`) stands upright near the x line, and the silicided part (`xrfb`) lies along the row towards the centre, joined to it by Metal1 at `xf`. The two ends reach the x and out lines through Metal2 jogs. C_SP lies above R_FB, on the outer side of the R_SP line, and its bottom plate drops to the vdd rail on Metal2 clear of the R_FB row. The feedback pair's gate line (out) is kept 1.6 µm from its drain line (in), and the out track runs two tracks above the in track, because any coupling from out to in works against the pair and costs AVCF margin.

MCAN sits at the outer end of the signal half in an n-well of its own, tapped to its source `cs`, with R_C above it. The dummy MCAN sits at the mirrored place of the replica half, in its own n-well tapped to `cd`, with its gate on `vdd`. The 40 fF replica MIM lies below the replica end of the box, with its top plate on `ref` and its bottom plate on `vss`. `pd` runs on one Metal4 track from the MCAN drain to the feedback pair and the G_m2 gates.

In `postamp` each half holds the three Cherry-Hooper stages from the input at the outer end to the output near the centre. Each stage's R_F has a row of its own above the n-well, the first stage lowest, drawn as the same two-part string as R_FB and centred between the stage's x and out lines, which keeps the two Metal2 jogs short. The first row sits high enough for its shunt's box to clear the n-well, and each later row high enough for its box to clear the string below, because every box overlaps the previous stage's string along x. The jogs pass under the Metal3 lines of the other stages.

### Feedback shunts and vtune

The triode shunt of each feedback resistor (`xmsh`, from x to xf) has its body on `vbn`, so it sits in an isolated p-well of its own, drawn by the `isolbox` PCell with its contact ring. The box stands on the outer side of the resistor's x part in the same row, 0.3 µm from it. Inside the ring the NMOS active keeps 0.6 µm from the ring's inner edge, which meets the kit's 1.24 µm enclosure of active by the buried layer, and 0.7 µm at the bottom, where its source bus runs. An upright p+ strip on the outer side taps the p-well. The source strip next to the resistor takes xf from the upper pad, and the drain bus takes x to the lower pad, both on Metal2 over the ring. The drain bus is placed as low as the xf wire above it allows, so the x wire is one short jog. A shunt with an odd finger count is mirrored, so a source strip always faces the resistor. The gate bar is on top. The replica half holds the mirror image of every box.

The shunts could have joined the block's own p-well instead. That well lies below the PMOS row, 10 to 15 µm from the resistor rows, so either x or xf would have run that far beside the column lines, and six shunts of 8 µm would have widened the NMOS row of `postamp` by about 50 µm. The small boxes lengthen the x and xf wires by only the ring and its clearances (about 1.7 µm), add at most 0.65 fF to x, 1.2 fF to xf and 0.2 fF to out, and put the rest of their capacitance on `vbn` and `vdd`. Each box adds about 30 µm² of p-well to `vbn` (see Results).

The boxes need their own `vbn` and `vdd`. At each outer end a Metal2 spine comes up from the outer end of the block's p-well tap and takes each box's tap on a Metal1 branch, which crosses the ring on Metal2. A Metal4 spine outside it comes up from the block's ring and takes each box's ring at its lower outer corner.

`vtune` is a Metal3 line along the top edge of the block. At each outer end it turns down as a spine just outside the boxes and ends at the lowest shunt gate, and a Metal3 branch runs in from the spine to each gate. The spines and branches cross no signal line, because the string of each later stage starts further in than the one below it and every x and out line ends at its own row. The port is a Metal1 pad at the middle of the top line.

Each block bypasses `vtune` to `vdd` with a MIM of its own (`xcvt`, top plate on `vtune`) on the signal side, sized to the free corner that holds it: 4 × 10 µm (about 60 fF) in `tia_pair` and 5 × 5.8 µm (about 44 fF) in `postamp`. In `tia_pair` it stands above R_C, and its bottom plate joins the Metal2 drop that takes C_SP to `vdd`. In `postamp` it stands in the corner above the first stage's box, its top plate comes down to the second stage's branch, and its bottom plate lands on the Metal4 `vdd` spine. The top line of `postamp` is raised where needed to fit the MIM, and `layout/draw.py` stops with an error when the MIM no longer fits its corner.

## Ports

Every port is a text label on Metal1 (8/25) in the top cell.

| Cell | Ports |
|---|---|
| `tia_pair` | `pd vcan tiap tian vtune vbp vbn vdd vss` |
| `postamp` | `inp inn outp outn vtune vbp vbn vdd vss` |

## Building and checking

You draw both cells into `build/layout/` with `make layout`, which `make build` also runs. `make layout-pictures` redraws them and writes the two pictures above. The draw step prints the outer size of each block's `isolbox`, the size of each shunt's `isolbox` (one in each half) and the size of the rectangle that has the area and perimeter of the block's vbp n-well. The `isolbox` devices in `circuit/rx_afe.sp` must carry those sizes (`l` is the width along x, `w` the height): `xisotia` and `xisopost` for the blocks, and `xisoshtp`, `xisoshtn` and `xisosh1p` to `xisosh3n` for the shunts of the TIA and of the three stages. The collector area and perimeter of `xpnp` there must carry the n-well sizes, because that junction is the n-well's junction to the substrate.

`signoff extract signoff/tia_pair.toml tia_pair` runs the extraction and the LVS match in a few seconds. `signoff run signoff/tia_pair.toml` adds DRC, the loop bench at every corner and the planted fault (`tests/faults/mcan_well_on_vdd.patch`, which straps the n-wells of MCAN and its dummy to `vdd` and must fail LVS). The same holds for `postamp`, which has no fault of its own.

## Results

Every shunt's body is on `vbn`, R_F's x part is p+ poly (`rppd`), and the shunts are 24 µm wide in the TIA, 20 µm in CH1 and CH2 and 30 µm in CH3. The shunts of CH1 and CH2 were 30 µm wide in revision 2, and their narrower boxes shortened `postamp` by 7.1 µm (note on the bandwidth margin at the slow, hot corners).

Size comes from `make layout`. Area, wiring and the DRC and LVS results come from `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml` in `bash .ci/run` on a fresh clone of commit 21cc66f, in which every check passed and the TIA pair's planted fault failed LVS.

| Cell | Size (µm) | Area (µm²) | Wiring (fF) | DRC | LVS | `isolbox` l, w (µm) | Shunt `isolbox` l, w (µm) | vbp n-well l, w (µm) |
|---|---|---|---|---|---|---|---|---|
| `tia_pair` | 103.38 × 45.93 | 4748 | 207.3 | no violation | 32 devices and 9 ports match | 97.88, 9.99 | 10.87, 5.4 | 72.7, 8.9 |
| `postamp` | 115.19 × 35.09 | 4042 | 281.4 | no violation | 43 devices and 9 ports match | 101.2, 8.49 | 9.85, 5.4 in CH1 and CH2, 12.4, 5.4 in CH3 | 97.16, 6.4 |

`xisotia`, `xisopost`, the eight shunt boxes and `xpnp` in `circuit/rx_afe.sp` carry these sizes. The shunt boxes' p-wells hold about 228 µm² (2 × 28.9, 4 × 25.5 and 2 × 34.0, the narrower boxes' inner area scaled from revision 2's), about 14 % on top of the block boxes', and the well bypass of `vbn` covers that junction as well. Against the drawing without shunt boxes, revision 2's `postamp` grew by 6.2 µm in width per side for the first stage's box and its spines and by 3.5 µm in height for the row spacing, and `tia_pair` by 0.75 µm per side and 1.1 µm in height.

The table below, of revision 2's drawing with 30 µm shunts in every stage, compares the extracted wiring capacitance of each feedback node with the substrate drawing of the same netlists (the previous script, with the shunt bodies set to `vss`, extracted with `signoff extract`). The vtune MIM of `postamp` did not fit that drawing and was left out of it, which touches none of these nodes. The replica half matches the signal half within 0.03 fF.

| Node (signal half) | Substrate (fF) | Own p-well (fF) | Added (fF) |
|---|---|---|---|
| TIA x | 22.34 | 22.81 | 0.47 |
| TIA xf | 4.68 | 5.75 | 1.07 |
| TIA out (`tiap`) | 21.98 | 22.06 | 0.08 |
| CH1 x, xf, out | 14.94, 5.30, 12.03 | 15.57, 6.47, 12.19 | 0.63, 1.17, 0.16 |
| CH2 x, xf, out | 16.98, 5.29, 10.96 | 17.63, 6.47, 11.14 | 0.65, 1.18, 0.18 |
| CH3 x, xf, out | 17.39, 5.44, 12.39 | 18.01, 6.59, 12.59 | 0.62, 1.15, 0.20 |

In the TIA half, xf now couples 1.05 fF to the ring (`vdd`) and 0.42 fF to the p-well (`vbn`), and 0.55 fF less to the substrate. Because xf lies between the two resistor parts, 1 fF there has its pole far above the band. x gains 0.28 fF to xf, where the two Metal2 wires run side by side over the ring, and 0.3 fF to the ring and the p-well. The out nodes gain only from the x and out lines, which reach up to the raised rows. `pd`, `ref` and the stage inputs are unchanged. `vtune` couples to the shunt's own x and xf by 0.47 to 0.66 fF, as in the substrate drawing, and to no other signal node by more than 0.17 fF (`sp` of the feedback pair, 0.18 fF before).

The phase margins below come from the same runs of `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml`, on the extracted cells of this drawing with the other cells as schematics. Both signed off (SIGNOFF PASS), the TIA pair's with its planted fault caught.

| Row | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `tia_pair_loop.phase_margin` (deg) | 52.5 | 54.8 | 47.9 | 58.1 |
| `postamp_loop.phase_margin` (deg) | 65.4 | 65.2 | 64.3 | 64.3 |

The tuned resistors moved the TIA pair's worst corner from `fast_cold` (46.4° before) to `slow_cold`, where the shunts are nearly off and R_FB is at its largest.

The receiver's own benches simulate both drawn cells as extracted and the other cells as schematics. The bandwidth at `slow_hot` and the TIA margin at `fast_cold` and at the fast, hot crossing were close to their limits, and the schematic no longer carries estimated wire loads inside the cells, so all of the drawn wiring shows in them. Keep the wires on `pd`, `x`, `tiap`, `tian` and the stage nodes as short and narrow as they are now, and keep out and in apart on the feedback pair.

## Caveats

- Magic gives all of a rail's diffusion that it can't assign to a transistor to one device on that rail. In the extracted `postamp` a `vdd` dummy carries 190 µm² and 1.56 mm of source junction to `vbp`, and a `vss` dummy 57 µm² and 0.50 mm to `vbn`. In `tia_pair` a `vdd` dummy carries 127 µm² and 1.04 mm to `vbp`, and a `vss` dummy 26 µm² and 0.25 mm to `vbn`. The `vdd` figures rose with the rings of the shunt boxes and the `vss` figures fell with the substrate taps that the boxes replaced. All land between a supply and a bypassed well node.
- Magic extracts only about 1 % of a p-well's junction capacitance to its ring, which is why the `isolbox` devices of the blocks and of the shunts stay in `rx_afe`.
- Only capacitance is extracted, so the resistance of the `vtune` line between `body_bias` and the local bypass MIMs is not simulated.
- The 4 fF that stood in for the `pd` wire on the replica input went with the other estimated wire loads, because LVS can't match it. The extracted `ref` wire and the MIM now carry that side's load.

# Layout of the TIA pair and the post-amplifier

`layout/draw.py` draws `tia_pair` and `postamp` with `klayout.db` and the kit's PCells (library `SG13_dev`). It reads every transistor's `w`, `l` and `ng`, every resistor's `w` and `l` and the MIM's size from `circuit/tia_pair.sp` and `circuit/postamp.sp` when it runs, so a resized device is redrawn without an edit. Placement and wiring are planned by hand in the script. A device added to or removed from a stage needs an edit there.

![TIA pair](layout_tia_pair.png)

![Post-amplifier](layout_postamp.png)

## Floorplan

Both blocks share one floorplan. The signal half is on the left and the replica half is its mirror image about the centre line. Each inverter is a column, with its PMOS above its NMOS, the two gates joined by a Metal3 line and the two drains by another. Metal4 tracks between the rows join the columns, and the poly resistors lie in the substrate above the PMOS row. A dummy with its gate, source and drain on the rail closes the outer end of each device row.

Every NMOS of a block sits in one isolated p-well, drawn by the `isolbox` PCell with its contact ring. The ring is tied to `vdd` at both ends of the block. The p-well is tapped to `vbn` by a strip of raw Activ, pSD, Cont and Metal1 under the NMOS row, and the PMOS row sits in one n-well tapped to `vbp` by an n+ strip above it. A `ptap1` outside the box ties the substrate to `vss`. The rails are Metal2, `vss` inside the box and `vdd` over the PMOS sources.

In `tia_pair` each half holds the feedback pair (MN1, MP1) at the outer end, then G_m2 and G_m3 towards the centre. R_SN lies below the box with its bypass MIM (C_SN) under it, and R_SP lies above the n-well. R_FB is drawn as its two parts in a second row above that. The high-resistance part (`xrfbh`) stands upright near the x line, and the silicided part (`xrfb`) lies along the row towards the centre, joined to it by Metal1 at `xf`. The two ends reach the x and out lines through Metal2 jogs. C_SP lies above R_FB, on the outer side of the R_SP line, and its bottom plate drops to the vdd rail on Metal2 clear of the R_FB row. The feedback pair's gate line (out) is kept 1.6 µm from its drain line (in), and the out track runs two tracks above the in track, because any coupling from out to in works against the pair and costs AVCF margin.

MCAN sits at the outer end of the signal half in an n-well of its own, tapped to its source `cs`, with R_C above it. The dummy MCAN sits at the mirrored place of the replica half, in its own n-well tapped to `cd`, with its gate on `vdd`. The 40 fF replica MIM lies below the replica end of the box, with its top plate on `ref` and its bottom plate on `vss`. `pd` runs on one Metal4 track from the MCAN drain to the feedback pair and the G_m2 gates.

In `postamp` each half holds the three Cherry-Hooper stages from the input at the outer end to the output near the centre. Each stage's R_F has a row of its own above the n-well, the first stage lowest, drawn as the same two-part string as R_FB. The silicided part is longer than its stage, so the string is centred between the stage's x and out lines as far as the half allows, and its Metal2 jogs pass under the Metal3 lines of the other stages.

## Ports

Every port is a text label on Metal1 (8/25) in the top cell.

| Cell | Ports |
|---|---|
| `tia_pair` | `pd vcan tiap tian vbp vbn vdd vss` |
| `postamp` | `inp inn outp outn vbp vbn vdd vss` |

## Building and checking

You draw both cells into `build/layout/` with `make layout`, which `make build` also runs. `make layout-pictures` redraws them and writes the two pictures above. The draw step prints the outer size of each block's `isolbox` and the size of the rectangle that has the area and perimeter of the block's vbp n-well. The `isolbox` devices `xisotia` and `xisopost` in `circuit/rx_afe.sp` must carry those sizes (`l` is the width along x, `w` the height), and the collector area and perimeter of `xpnp` there must carry the n-well sizes, because that junction is the n-well's junction to the substrate.

`signoff extract signoff/tia_pair.toml tia_pair` runs the extraction and the LVS match in a few seconds. `signoff run signoff/tia_pair.toml` adds DRC, the loop bench at every corner and the planted fault (`tests/faults/mcan_well_on_vdd.patch`, which straps the n-wells of MCAN and its dummy to `vdd` and must fail LVS). The same holds for `postamp`, which has no fault of its own.

## Results

The figures come from `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml` on the extracted cells, after the resized chain was drawn, and for `tia_pair` after its bypass MIMs were reduced to 4.2 µm squares and its silicided R_FB part to 22.2 µm. Both runs signed off. The phase margins are the blocks' own rows, each block extracted in a receiver whose other cells are schematics.

| Cell | Size (µm) | Area (µm²) | Wiring (fF) | DRC | LVS | `isolbox` l, w (µm) | vbp n-well l, w (µm) |
|---|---|---|---|---|---|---|---|
| `tia_pair` | 97.88 × 43.29 | 4237 | 176.5 | no violation | 29 devices and 8 ports match | 97.88, 9.99 | 72.7, 8.9 |
| `postamp` | 103.20 × 29.11 | 3004 | 225.8 | no violation | 36 devices and 8 ports match | 103.2, 8.49 | 99.2, 6.4 |

| Row | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `tia_pair_loop.phase_margin` (deg) | 59.11 | 61.99 | 57.70 | 46.39 |
| `postamp_loop.phase_margin` (deg) | 68.59 | 67.94 | 65.91 | 69.09 |

The AVCF loop sets the TIA pair's margin at every corner (the G_m3 loop stays above 70 degrees). The third post-amplifier stage's loop gain stays below unity (-4.5 dB at typical), so its bench prints 180 degrees and the first stage sets that row. Neither block latches at `slow_cold` in these runs, so neither row stands in `signoff/pending` any more.

The receiver's own benches simulate both drawn cells as extracted and the other cells as schematics. Their figures at every corner are in the README's results table. The bandwidth at `slow_hot` and the TIA margin at `fast_cold` and at the fast, hot crossing are close to their limits, and the schematic no longer carries estimated wire loads inside the cells, so all of the drawn wiring shows in them. Keep the wires on `pd`, `x`, `tiap`, `tian` and the stage nodes as short and narrow as they are now, and keep out and in apart on the feedback pair.

## Caveats

- Magic gives all of a rail's diffusion that it can't assign to a transistor to one device on that rail. In the extracted `postamp` a `vdd` dummy carries 137 µm² and 1.18 mm of source junction to `vbp`. In `tia_pair` a `vdd` dummy carries 112 µm² and 0.92 mm to `vbp`, and a `vss` dummy 26 µm² and 0.25 mm to `vbn`. All land between a supply and a bypassed well node.
- Magic extracts only about 1 % of the p-well's junction capacitance to its ring, which is why the `isolbox` devices stay in `rx_afe`.
- Only capacitance is extracted.
- The 4 fF that stood in for the `pd` wire on the replica input went with the other estimated wire loads, because LVS can't match it. The extracted `ref` wire and the MIM now carry that side's load.

# Layout of the TIA pair and the post-amplifier

`layout/draw.py` draws `tia_pair` and `postamp` with `klayout.db` and the kit's PCells (library `SG13_dev`). It reads every transistor's `w`, `l` and `ng`, every resistor's `w` and `l` and the MIM's size from `circuit/tia_pair.sp` and `circuit/postamp.sp` when it runs, so a resized device is redrawn without an edit. Placement and wiring are planned by hand in the script. A device added to or removed from a stage needs an edit there.

![TIA pair](layout_tia_pair.png)

![Post-amplifier](layout_postamp.png)

## Floorplan

Both blocks share one floorplan. The signal half is on the left and the replica half is its mirror image about the centre line. Each inverter is a column, with its PMOS above its NMOS, the two gates joined by a Metal3 line and the two drains by another. Metal4 tracks between the rows join the columns, and the poly resistors lie in the substrate above the PMOS row. A dummy with its gate, source and drain on the rail closes the outer end of each device row.

Every NMOS of a block sits in one isolated p-well, drawn by the `isolbox` PCell with its contact ring. The ring is tied to `vdd` at both ends of the block. The p-well is tapped to `vbn` by a strip of raw Activ, pSD, Cont and Metal1 under the NMOS row, and the PMOS row sits in one n-well tapped to `vbp` by an n+ strip above it. A `ptap1` outside the box ties the substrate to `vss`. The rails are Metal2, `vss` inside the box and `vdd` over the PMOS sources.

In `tia_pair` each half holds the feedback pair (MN1, MP1) at the outer end, then G_m2 and G_m3 towards the centre. R_SN lies below the box, R_SP above the n-well, and R_FB (silicided poly) in a second row above that. MCAN sits at the outer end of the signal half in an n-well of its own, tapped to its source `cs`, with R_C above it. The dummy MCAN sits at the mirrored place of the replica half, in its own n-well tapped to `cd`, with its gate on `vdd`. The 40 fF replica MIM lies below the replica end of the box, with its top plate on `ref` and its bottom plate on `vss`. `pd` runs on one Metal4 track from the MCAN drain to the feedback pair and the G_m2 gates.

In `postamp` each half holds the three Cherry-Hooper stages from the input at the outer end to the output near the centre, and each stage's R_F lies above its two columns.

## Ports

Every port is a text label on Metal1 (8/25) in the top cell.

| Cell | Ports |
|---|---|
| `tia_pair` | `pd vcan tiap tian vbp vbn vdd vss` |
| `postamp` | `inp inn outp outn vbp vbn vdd vss` |

## Building and checking

You draw both cells into `build/layout/` with `make layout`, which `make build` also runs. `make layout-pictures` redraws them and writes the two pictures above. The draw step prints the outer size of each block's `isolbox`. The `isolbox` devices `xisotia` and `xisopost` in `circuit/rx_afe.sp` must carry those sizes (`l` is the width along x, `w` the height).

`signoff extract signoff/tia_pair.toml tia_pair` runs the extraction and the LVS match in a few seconds. `signoff run signoff/tia_pair.toml` adds DRC, the loop bench at every corner and the planted fault (`tests/faults/mcan_well_on_vdd.patch`, which straps the n-wells of MCAN and its dummy to `vdd` and must fail LVS). The same holds for `postamp`, which has no fault of its own.

## Results

The figures come from `signoff run signoff/tia_pair.toml` and `signoff run signoff/postamp.toml` on the extracted cells. The phase margins are the blocks' own rows, each block extracted in a receiver whose other cells are schematics.

| Cell | Size (µm) | Area (µm²) | Wiring (fF) | DRC | LVS | `isolbox` l, w (µm) |
|---|---|---|---|---|---|---|
| `tia_pair` | 110.3 × 33.1 | 3653 | 175.3 | no violation | 23 devices and 8 ports match | 110.3, 9.55 |
| `postamp` | 108.3 × 22.3 | 2417 | 194.1 | no violation | 30 devices and 8 ports match | 108.3, 8.49 |

| Row | `typical` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `tia_pair_loop.phase_margin` (deg) | 65.11 | 77.18 | -180 (latched) | 45.98 |
| `postamp_loop.phase_margin` (deg) | 70.42 | 75.53 | -180 (latched) | 70.15 |

The receiver's own benches simulate both drawn cells as extracted and the other cells as schematics. `signoff sim signoff/receiver.toml BENCH --corner CORNER` gave:

| Bench | `typical` | `slow_hot` | `fast_cold` |
|---|---|---|---|
| `ac` | 67.69 dBΩ, 3.28 GHz, 0 dB peaking, 0.348 MHz low corner | 34.59 dBΩ, 1.31 GHz | 80.23 dBΩ, 6.12 GHz, 0.31 dB peaking, 1.12 MHz low corner |
| `tia_loop` | 65.27 deg | not run | 46.37 deg |
| `stage_loop` | 70.69 deg | not run | 70.37 deg |

At `slow_cold` the chain latches with both wells at zero forward bias, as it does on the schematic, so both rows stand in `signoff/pending` until the body-bias loop is built. The TIA pair's margin at `fast_cold` is 1.1 degrees below the schematic's 47.1 and only 0.98 degrees above the limit.

## Caveats

- Magic gives all of a rail's diffusion that it can't assign to a transistor to one device on that rail. In the extracted `postamp` a `vdd` dummy carries 146 µm² and 1.25 mm of source junction to `vbp`, and in `tia_pair` a `vss` dummy carries 24 µm² and 0.23 mm to `vbn`. Both land between a supply and a bypassed well node.
- Magic extracts only about 1 % of the p-well's junction capacitance to its ring, which is why the `isolbox` devices stay in `rx_afe`.
- Only capacitance is extracted.
- The 4 fF that stood in for the `pd` wire on the replica input went with the other estimated wire loads, because LVS can't match it. The extracted `ref` wire and the MIM now carry that side's load.

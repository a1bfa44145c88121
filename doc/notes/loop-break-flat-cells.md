# Loop breaks in extracted cells

## Failure

With `tia_pair` and `postamp` simulated as extracted, `tia_loop` and `stage_loop` stopped with `no instance xsig in tia_pair_brk_avcf` and `no instance xp1 in postamp_brk_ch1`. Once each loop was given a second form, both benches exited with status 127 before any simulation.

## Cause

Magic's netlist is flat. The instance `xtia.xsig` no longer exists, its nets become `xsig_x` and so on, and every finger is a device of its own with a new number, so a break that names `xmn1.1` finds nothing. The status 127 came from the shell that runs a command bench, which read the `|` between the two forms as a pipe.

## Fix

`measure/loop_gain.py` takes a terminal in the form `MODEL[.NODE]~NET` as well as `INSTANCE.NODE`. It selects every terminal on the break net of an element of that model (node NODE only, if given) that has another terminal on NET. The AVCF break in the extracted TIA pair, for example, moves the gates on `tiap` of every NMOS and PMOS finger whose drain or source is on `pd`:

```
avcf=xtia:tiap:sg13_lv_nmos.1~pd,sg13_lv_pmos.1~pd@:vcan:xtia.1
```

A selector that finds nothing is an error. A loop may list forms separated by `|`, and the first form whose break and hold fit the netlist is used and named in the log, so the receiver's loop benches run on the schematic (`--schematic`) and on the extracted cells alike. Quote such an argument in a bench command. `--include FILE` adds the schematic of a cell that the netlist does not hold, which the block benches use for the neighbours of the drawn cell.

## Results

`signoff sim signoff/receiver.toml tia_loop --corner typical` gave 65.27 degrees extracted (AVCF 1.81 GHz crossover) and 64.85 degrees with `--schematic`. `stage_loop` at typical gave 70.69 degrees extracted.

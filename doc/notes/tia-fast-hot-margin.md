# TIA margin at the fast, hot crossing

## Failure

With both drawn cells extracted, `make crossed-corners` gave an AVCF margin of 44.43 degrees at ff, 1.32 V, 100 °C with low R and C, and 44.50 degrees at tt, 1.32 V, 100 °C, below the specification's 45 degrees. The signed `fast_cold` corner gave 46.11 degrees and `slow_hot` a bandwidth of 3.06 GHz, so both rows were at their limits from opposite sides.

## Cause

The AVCF crossover rises with the forward gain G_m2·R_FB, and at high supply the inverters carry the most current. The extracted wiring adds capacitance at `x` and `out`, which the schematic's estimated wire loads had understated. The 40 fF bypass across each degeneration resistor was sized on the schematic at `fast_cold`, and it turned out to lower the margin at the hot crossings.

## Fix

Runs of `tia_loop` at the two crossings and at `fast_cold`, and of `ac` at `slow_hot`, each on the extracted cells, traced the trade between the bypass and R_FB:

| Bypass MIM | R_FB silicided part | ff, 1.32 V, 100 °C (deg) | tt, 1.32 V, 100 °C (deg) | `fast_cold` (deg) | `slow_hot` bandwidth (GHz) |
|---|---|---|---|---|---|
| 5 µm square (40 fF) | 23.5 µm | 44.43 | 44.50 | 46.11 | 3.06 |
| 6 µm square | 23.5 µm | 42.50 | 42.50 | 44.44 | 2.99 |
| 4.2 µm square | 23.5 µm | 43.46 | 43.76 | 45.04 | 3.18 |
| 4.2 µm square | 21 µm | 47.68 | 47.95 | 48.36 | 2.96 |
| 4.2 µm square (28 fF) | 22.2 µm | 45.64 | 45.90 | 46.75 | 3.07 |

The last line is kept. Every figure meets its limit, but only by 0.6 to 1.8 degrees and 0.07 GHz, so the TIA has no margin left for more wiring on `pd`, `in`, `x` or `out`. At ff with high R and C and 1.32 V the margin stays near 27 degrees (see the note on the crossed corners).

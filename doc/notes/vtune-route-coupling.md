# Coupling through vtune

`vtune` drives the gates of eight shunts, about 0.5 pF in all. Each drawn cell bypasses it locally to `vdd` (about 60 fF in `tia_pair` and 44 fF in `postamp`), and the 1 pF bypass sits in `body_bias`, which the top level joins to both cells by an ideal wire. The signal half's `x` and `xf` nodes couple onto `vtune` through each shunt's gate, and `vtune` reaches the replica half's shunts as well, so the signal half could feed its own signal into the reference half.

The coupling is negligible, so the cells keep their local bypasses. Two scratch copies of the project changed only `circuit/rx_afe.sp`. In the first, each cell's `vtune` was fed from `body_bias`'s `vtune` through a route of its own, an `rsil` resistor of 0.5 × 6.5 µm (105 Ω at typical) or 0.5 × 70 µm (960 Ω). In the second, an ideal 100 pF capacitor from `vtune` to `vdd` held `vtune` still and removed the coupling altogether. Both are test fixtures and not part of the project. `signoff sim signoff/receiver.toml ac --corner typical,slow_hot,fast_cold --samples 0` and `signoff sim signoff/crossed.toml ac --corner slow_bcs_hot,fast_wcs_hot --samples 0` then ran on each copy and on the project, with `tia_pair` and `postamp` extracted. The table gives the largest difference of the differential output from the project's own over the sweep (1 kHz to 20 GHz):

| Corner | 105 Ω route | 960 Ω route | `vtune` held (to 6 GHz) |
|---|---|---|---|
| `typical` | 0.003 dB, 0.07° | 0.004 dB, 0.06° | 0.0001 dB, 0.001° |
| `slow_hot` | 0.003 dB, 0.03° | 0.002 dB, 0.03° | 0.0003 dB, 0.001° |
| `fast_cold` | 0.002 dB, 0.02° | 0.004 dB, 0.03° | 0.0007 dB, 0.004° |
| `slow_bcs_hot` | 0.002 dB, 0.01° | 0.002 dB, 0.01° | 0.0001 dB, 0.001° |
| `fast_wcs_hot` | 0.005 dB, 0.02° | 0.007 dB, 0.03° | 0.0016 dB, 0.007° |

No figure of the `ac` bench moved by more than 0.005 GHz or 0.001 dB. With the 960 Ω routes, the local `vtune` of `tia_pair` carried at most 0.29 times the differential output's amplitude in the band at `slow_hot` (at 5.9 GHz, where the output has fallen) and that of `postamp` 0.14 times. The signal on `vtune` reaches both halves' shunts alike, so it moves both halves together and leaves the difference almost untouched. Those figures come from the 960 Ω copy with its `ac` deck also writing the magnitudes of both local `vtune` nodes.

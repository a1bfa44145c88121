# Power over mismatch after the wider chain

## Failure

With the shunts of CH1 and CH2 at 20 µm, R_FB's p+ part at 1.06 µm and the buffer's R_F at 237 Ω (33 fingers, CH3's feedback inverter at 20 µm), `signoff sim signoff/receiver.toml offset --corner typical` gave 12.11 mW at 3σ over 30 mismatch samples, against the 12 mW of `power_mismatch` (11.89 mW in the landed design).

## Cause

Every stage is an inverter, whose supply current grows with its signal swing. The `offset` bench measures the power during a 1010 pattern at 6 Gb/s around the mean light, whose 3 GHz fundamental sits near the band edge. The narrower shunts widen CH1 and CH2 and pass more of that tone, and `supply_split` at typical (`signoff sim signoff/receiver.toml supply_split --corner typical --samples 0`) gave 4.76 mW in `postamp` and 2.79 mW in `outbuf`, against 4.64 and 2.70 mW in the landed design, for 11.00 against 10.78 mW in all. The buffer's R_F alone moved the nominal power by 0.01 mW, and R_FB by none.

## Fix

The buffer has 31 fingers instead of 33, and CH3's feedback inverter 18 and 45 µm instead of 20 and 50 µm. Both stages keep more than 5 GHz of their own bandwidth at `slow_hot`. The nominal power during 1010 at typical is 10.70 mW, and over 30 samples it is 11.62 mW at 3σ. The narrower CH3 lowered the chain's gain by 1.1 dB, and the buffer's R_F, raised from 237 to 263 Ω, gives it back.

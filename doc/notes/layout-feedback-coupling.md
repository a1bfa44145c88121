# Out coupled into in on the TIA pair

## Failure

With every device of the resized TIA drawn, `signoff run signoff/tia_pair.toml` gave an AVCF phase margin of 44.68 degrees at `fast_cold`, against the limit of 45. The other corners passed (58.67 at typical, 61.60 at slow_hot, 58.18 at slow_cold).

## Cause

The feedback pair's gate line (out, `tiap`) ran 0.5 µm from its drain line (in, `pd`) over the whole column, and the out track lay one track above the in track. The extraction put 1.89 fF between `pd` and `tiap`. That capacitance carries current from out into in with the opposite sign to the pair's own transconductance, so it adds a right-half-plane zero to the AVCF loop. The schematic no longer carries estimated wire loads inside the cell, so every femtofarad of the drawn wiring now shows in the margin.

## Fix

The gate line of the feedback column is placed 1.6 µm from its drain line, left of the pair, and the dummy moves 0.4 µm further out to leave room. The out track moves two tracks above the in track. The coupling fell to 1.08 fF and the margin at `fast_cold` rose to 45.72 degrees in the next `signoff run signoff/tia_pair.toml`.

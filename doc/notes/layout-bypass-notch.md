# Metal2 notch at the C_SP drop

## Failure

After the feedback column moved 0.4 µm inward, `signoff run signoff/tia_pair.toml` gave two M2.b errors (Metal2 space or notch under 0.21 µm), one in each half at x = ±39.655 µm, y = 16.59 µm.

## Cause

The bottom plate of C_SP was dropped to the vdd rail on its own Metal2 line, whose x follows the R_SP line. The move brought it within 0.1 µm of the Metal2 line that takes R_C (or R_CD) to the same rail. Both lines are vdd, but the narrow gap between them is still a notch.

## Fix

The C_SP bottom plate now jogs on Metal2 to the R_C supply line and joins it, and the R_FB row is kept 1.5 µm clear of that line. DRC passes with no violation.

## Later change

When C_SP shrank from a 5 µm to a 4.2 µm square, the same drop came within 0.12 µm of its own via pad and formed a notch under the joining wire (two M2.b errors at x = ±39.28 µm, y = 26.03 µm, `signoff run signoff/tia_pair.toml`). A Metal2 box now fills the space between the pad and the drop, whatever their distance. DRC passes with no violation.

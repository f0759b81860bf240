housekeeping_corners, attempt 1: limiter bias mirror cut to a quarter of I_ref
==============================================================================

Row: rail current with no RF at 1.0 V at the extreme corners, at most 0.45 uA (the plan's
budget at fast_hot).

Tried: MNL, which sank a full copy of I_ref from a 32-finger MPB diode to feed a tail of
I_ref/16, cut to one MN1 unit (I_ref/4), with MPB at 8 fingers.

Runs: idle and clamp_iv at fast_hot on the extracted core, by-hand signoff sim runs before
commit (Design failures, "Limiter bias mirror on the whole reference current").

Result: idle 0.568 uA at fast_hot; clamp_iv over 20 samples peaked at 0.2508 uA at 0.95 V,
one value of 40 over its 0.25 uA.

Why it falls short: at 1.0 V and fast_hot the 16/1 clamp leaks about 160 nA with its gate at
0 V, and bias and pgood take about 300 nA (by-hand split on the schematic), so the bias mirror
was never the main part.

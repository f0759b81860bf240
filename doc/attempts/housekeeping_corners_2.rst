housekeeping_corners, attempt 2: limiter bias mirror at about a sixth of I_ref
==============================================================================

Row: rail current with no RF at 1.0 V at the extreme corners, at most 0.45 uA (the plan's
budget at fast_hot).

Tried: MNL at one MN1 unit of twice the length, sinking I_ref/5.3 to I_ref/7 over the
corners, and MPB at 4 fingers (the committed circuit).

Runs: idle at fast_hot on the extracted core, by-hand signoff sim, and the fresh-clone CI
runs of commits 6524a8d and 0f0d193.

Result: 0.562 uA at fast_hot (0.482 uA at ff with wcs passives and 70 C); clamp_iv peaked at
0.2450 uA at 0.95 V over 20 samples.

Why it falls short: of the 562 nA, the clamp's leakage is 161 nA and bias and pgood take
297 nA (by-hand split on the schematic), so the mirror's share left is a few nanoamps.

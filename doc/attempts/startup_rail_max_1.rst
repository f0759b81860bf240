startup_rail_max, attempt 1: clamp gate left floating on CC before reference good
==================================================================================

Row: highest rail during the cold start at -10 dBm available into 100 pF and 1 Mohm, while
the reference starts, at most 1.3 V at tt, slow_cold and fast_hot.

Tried: no device on the clamp gate before reference good, so that CC lifts the gate with the
rail and the clamp itself bounds a fast start.

Run: startup at tt on the schematic of commit c2f7d9e.

Result: the start stopped at a 0.35 V rail (0.36 V after 20 us), with 34 uA in the clamp, and
the reference never started (Design failures, "Cold start held at 0.35 V by
CC").

Why it fails: CC is over twenty clamp-gate capacitances, so the gate follows the rail one to
one from 0 V and the clamp conducts long before the knee.

startup_rail_max, attempt 3: capacitive divider on the clamp gate
=================================================================

Row: highest rail during the cold start at -10 dBm available into 100 pF and 1 Mohm, while
the reference starts, at most 1.3 V at tt, slow_cold and fast_hot.

Tried: MGD joins an 8.4 pF cmim (CG) to the clamp gate until reference good, so that CC and
CG hold the gate at about 0.38 of the rail and the clamp bounds a fast start.

Runs: startup at tt on the extracted core of commit cec3008, and a by-hand run on the
schematic fed 5 uA at ff and 70 C.

Result: the tt start was held at 0.866 V, with PG at 10.4 us and the rail still at 0.866 V
3 us later; fed 5 uA at ff and 70 C the rail stopped at 0.47 V and the reference did not
start within 40 us. Withdrawn in commit 95ef2a8 (Design failures, "Capacitive divider on
the clamp gate").

Why it fails: a divider sets the gate at one share of the rail whatever the current. A share
that keeps 1.3 V at ss and 0 C with 100 uA holds 15 uA below 0.6 V at ff and 70 C, so no CG
serves both ends. A reference that runs before reference good is the fix left.

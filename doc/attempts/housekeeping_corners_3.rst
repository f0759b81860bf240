housekeeping_corners, attempt 3: stacked clamp against its leakage
==================================================================

Row: rail current with no RF at 1.0 V at the extreme corners, at most 0.45 uA (the plan's
budget at fast_hot).

Tried: two series NMOS of 32/1 each in place of the 16/1 clamp.

Runs: by-hand DC runs of the clamp devices alone at fast_hot (0.95 V, 5 mV on the gate) and
at slow_cold (0.3 V on the gate) (Design failures, "Stacked clamp against its
leakage").

Result: leakage at fast_hot fell from 142 nA to 94 nA only; at slow_cold the stack passed
5.1 uA against the single clamp's 8.2 uA, with four times the gate area. Not taken.

Why it falls short: at L = 1 um the stack effect is small. What is left is a clamp device
with less leakage at ff and 70 C or a smaller reference current, each of which moves the
limiter's rows at slow_cold.

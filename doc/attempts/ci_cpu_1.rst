ci_cpu, attempt 1: a shorter cold start and a cheaper extraction
================================================================

Aim: CI within 45 minutes on 8 cores and its benches within 4 core-hours, towards the
specification's 30 minutes and the 3 core-hours that a 2-core machine needs within its two
hours.

Tried: the cold start stopped 1 us after PG, the extraction simulated with its parallel
fingers merged (layout/reduce.py) and with KLU, and reltol 1e-3 for the RF transients, which
was not taken because it moved the rail by 11 % at 0.4 us into the cold start at tt (Design
failures, "Looser tolerance for the RF transients").

Run: the fresh-clone CI run of commit 0f0d193.

Result: 5419 s and 8.4 core-hours (22671 core-seconds for harvest.toml and 7590 for
crossings.toml).

Why it falls short: the cold start at slow_cold began at about 2570 s, after the searches of
the locked rows, and ran 2626 s, and each steady-state search ran four to nine transients of
300 RF cycles.

ci_cpu, attempt 2: trap, shorter searches and a configuration for the cold start
================================================================================

Tried: trap at 40 points a cycle over 200 cycles with the last 50 averaged for rf_steady, and
trap for startup and whole (Design failures, "Gear damped the L-match"); a search that starts
below the knee, climbs above it 10 mV a run and bounds the rail error from the charging side;
pg_trim's code found bit by bit; the model's own PCE on a bench without the transistors'
searches; the cold start at slow_cold and fast_hot in signoff/coldstart.toml beside the main
configuration, stopped once its figures are decided (Design failures, "Cold start behind the
searches").

Run: the fresh-clone CI run of commit d2c19f8.

Result: 3306 s and 6.2 core-hours (14237 core-seconds for harvest.toml, 5025 for
crossings.toml, 3096 for coldstart.toml and 5 for core.toml).

Why it falls short: ramp_slow at fast_hot, about 850 s, started last and ran alone at the end,
and the cold start at tt had to run to 13.8 us to reach its peak (2023 s, Design failures, "Cold
start at tt stopped before its peak").

ci_cpu, attempt 3: the 10 ms ramp beside the cold start and shorter RF runs
===========================================================================

Tried: rf_steady over 120 RF cycles with the last 40 averaged (Design failures, "Gear damped
the L-match"); ramp_slow moved into signoff/coldstart.toml, onto the core that the fast_hot
cold start leaves free; the longest project rows of harvest.toml placed first, so that signoff
starts them early; clamp_iv's code search on 2 mV steps; the model's own searches over 400
cycles, which cost under a second each (Design failures, "Model's own runs cut to the
transistors' length").

Run: the fresh-clone CI run of commit 512409a.

Result: 2498 s and 5.4 core-hours (11320 core-seconds for harvest.toml, 4121 for
crossings.toml, 3998 for coldstart.toml and 4 for core.toml). CI is within the 45 minutes on 8
cores.

Why it falls short: the benches still take more than the 4 core-hours, and a 2-core machine
would need about 2.7 hours. The longest runs are the cold start at tt (2035 s, to reach its peak
at 13.48 us), ramp_slow at fast_hot (1062 s, at 37 ms a point), the two model benches (about
1100 s a corner together, their block runs over 300 cycles) and whole (about 670 s a corner).
What is left is the cold start's own cost, which falls only once the limiter bounds the rail
before reference good, and the model's block runs, which cannot share the fit between the two
model benches.

CPU time
========

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit 73e5826 on 2026-12-27, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file below it. Its points are the data rows that ngspice reported in
the logs in and below that folder, and the cold start, whose transient ends at a stop condition
and prints no count of its own, echoes its row count itself. rf_steady and the model's runs save
only their measured window, so their milliseconds a point overstate what a computed point costs.
The core is simulated from its extraction with parallel fingers merged, and bias and pgood from
their schematics.

The whole CI run took 2174 s. harvest.toml's benches took 9793 core-seconds in 159 runs,
crossings.toml's 3660 in 355 runs, coldstart.toml's 3551 in 5 runs and core.toml's 3, so
4.7 core-hours in all. CI is within the 45 minutes that the plan sets on 8 cores, but not within
its 4 core-hours, nor the specification's 30 minutes, and a 2-core machine would need about
2.4 hours, past the 7200 s at which a landing is refused, so ci_cpu stays in signoff/pending.
The Makefile runs core.toml first and then the other three side by side, harvest.toml on five
cores, crossings.toml and coldstart.toml on two each. The cold start at tt (1745 s) is the last
run to end, because signoff starts it after the searches of the locked rows that stand before
main_cold_start.

Against the fresh-clone CI run of commit 512409a, limiter_step is one run a corner, which fits
the front end's source from RF runs with the rail held and then steps it five times, in place of
three deck runs of about 100 s. It took 260 s at slow_cold, 249 s at tt and 248 s at fast_hot.
Every other bench ran the same points, and its seconds differ only with the load of the machine
(the cold start at slow_cold 1683 s against 1901 s).

Slow and cold
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - clamp_iv
     - 20
     - 6
     - 2144
     - 2.77
   * - idle
     - 1
     - 4
     - 2008
     - 1.85
   * - limiter_step
     - 1
     - 260
     - 51151
     - 5.09
   * - loop
     - 1
     - 14
     - 6510
     - 2.20
   * - model
     - 1
     - 661
     - 147122
     - 4.49
   * - model_fit
     - 1
     - 375
     - 93499
     - 4.01
   * - pg_trim
     - 21
     - 11
     - 2875
     - 3.69
   * - ramp
     - 1
     - 11
     - 3462
     - 3.12
   * - rf_steady
     - 4
     - 135
     - 13812
     - 9.81
   * - whole
     - 1
     - 564
     - 137211
     - 4.11

Typical
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - clamp_iv
     - 20
     - 8
     - 2144
     - 3.73
   * - idle
     - 1
     - 6
     - 2008
     - 2.83
   * - limiter_step
     - 1
     - 249
     - 47928
     - 5.20
   * - loop
     - 1
     - 25
     - 6510
     - 3.83
   * - model
     - 1
     - 521
     - 133515
     - 3.90
   * - model_fit
     - 1
     - 378
     - 93499
     - 4.04
   * - pg_trim
     - 21
     - 10
     - 2875
     - 3.64
   * - ramp
     - 1
     - 12
     - 3457
     - 3.51
   * - rf_precharge
     - 1
     - 283
     - 31823
     - 8.88
   * - rf_steady
     - 4
     - 82
     - 9009
     - 9.16
   * - startup
     - 1
     - 1745
     - 371878
     - 4.69
   * - whole
     - 1
     - 576
     - 138186
     - 4.17

Fast and hot
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - clamp_iv
     - 20
     - 6
     - 2144
     - 2.83
   * - idle
     - 1
     - 3
     - 2026
     - 1.72
   * - latch_resolve
     - 1
     - 6
     - 4032
     - 1.40
   * - limiter_step
     - 1
     - 248
     - 50575
     - 4.90
   * - loop
     - 1
     - 14
     - 6510
     - 2.10
   * - model
     - 1
     - 554
     - 129514
     - 4.28
   * - model_fit
     - 1
     - 365
     - 93499
     - 3.91
   * - pg_trim
     - 21
     - 10
     - 2875
     - 3.60
   * - ramp
     - 1
     - 9
     - 3468
     - 2.69
   * - rf_steady
     - 4
     - 101
     - 10610
     - 9.49
   * - whole
     - 1
     - 577
     - 137279
     - 4.20

coldstart.toml
--------------

slow_cold:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - ramp_slow
     - 1
     - 19
     - 7234
     - 2.66
   * - startup
     - 1
     - 1683
     - 344019
     - 4.89

fast_hot:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - ramp_slow
     - 1
     - 933
     - 29007
     - 32.15
   * - startup
     - 1
     - 896
     - 192422
     - 4.66

tt:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - ramp_slow
     - 1
     - 19
     - 7240
     - 2.68

An rf_steady run is one search, four to nine transients of 120 RF cycles at 40 points a cycle
with the trim search before them. pg_trim runs once for every mismatch sample (20 at each
corner) and once more without mismatch for the hysteresis and span rows; a sample sweeps 8 or
9 codes and the nominal run 12 or 13, each of 351 points. ramp_slow at fast_hot costs 32 ms a
point against 2.7 ms at the other corners, because ngspice cuts its steps as the rail nears the
knee from 10 ms on (Design failures, "ramp_slow past its time-out"); it is not mended here.

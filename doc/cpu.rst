CPU time
========

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit 0f0d193 on 2026-12-26, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file, and its points are the data rows that ngspice reported in
that folder's logs. rf_precharge keeps its logs one folder lower, so its points are not
counted; the model bench keeps its block runs in folders below its own, so its points are
not counted either. The core is simulated from its extraction with parallel fingers merged,
and bias and pgood from their schematics.

The whole CI run took 5419 s. harvest.toml's benches took 22671 core-seconds in
167 runs, crossings.toml's 7590 in 355 runs and
core.toml's 6, so 8.4 core-hours in all, against an aim of 30 minutes and
3 core-hours. This is open and stands in signoff/pending (ci_cpu). signoff starts the runs in
the order of the rows that read them, the locked table's rows first, so the cold starts begin
after the first searches, and the one at slow_cold ran 2626 s. ramp_slow at fast_hot ran
869 s, and the model bench, whose block runs and two searches on the transistors run
one after another, ran 1044 s at slow_cold. The crossings' 20 mismatch samples at each of eight
crossings (pg_trim and clamp_iv) take most of crossings.toml's time, on the three cores that
the Makefile gives them beside harvest.toml.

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
     - 12
     - 4245
     - 2.80
   * - idle
     - 1
     - 5
     - 2008
     - 2.36
   * - limiter_step
     - 3
     - 105
     - 45665
     - 2.30
   * - loop
     - 1
     - 34
     - 5106
     - 6.61
   * - model
     - 1
     - 1044
     - 0
     - n/a
   * - pg_trim
     - 21
     - 22
     - 7020
     - 3.19
   * - ramp
     - 1
     - 28
     - 7674
     - 3.58
   * - ramp_slow
     - 1
     - 28
     - 11446
     - 2.41
   * - rf_steady
     - 4
     - 498
     - 84878
     - 5.87
   * - startup
     - 1
     - 2626
     - 5616
     - 467.63
   * - whole
     - 1
     - 902
     - 205780
     - 4.38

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
     - 12
     - 4245
     - 2.78
   * - idle
     - 1
     - 6
     - 2008
     - 3.10
   * - limiter_step
     - 3
     - 98
     - 45666
     - 2.15
   * - loop
     - 1
     - 42
     - 5106
     - 8.24
   * - model
     - 1
     - 910
     - 0
     - n/a
   * - pg_trim
     - 21
     - 24
     - 7020
     - 3.49
   * - ramp
     - 1
     - 25
     - 7669
     - 3.20
   * - ramp_slow
     - 1
     - 28
     - 11452
     - 2.45
   * - rf_precharge
     - 1
     - 1193
     - 0
     - n/a
   * - rf_steady
     - 4
     - 472
     - 80560
     - 5.86
   * - startup
     - 1
     - 1735
     - 5616
     - 308.98
   * - whole
     - 1
     - 880
     - 207120
     - 4.25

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
     - 12
     - 4245
     - 2.92
   * - idle
     - 1
     - 5
     - 2026
     - 2.40
   * - latch_resolve
     - 1
     - 7
     - 4032
     - 1.73
   * - limiter_step
     - 3
     - 93
     - 45664
     - 2.05
   * - loop
     - 1
     - 28
     - 5106
     - 5.40
   * - model
     - 1
     - 1082
     - 0
     - n/a
   * - pg_trim
     - 21
     - 27
     - 7020
     - 3.78
   * - ramp
     - 1
     - 25
     - 7680
     - 3.24
   * - ramp_slow
     - 1
     - 869
     - 33219
     - 26.15
   * - rf_steady
     - 4
     - 559
     - 95101
     - 5.88
   * - startup
     - 1
     - 1007
     - 5616
     - 179.29
   * - whole
     - 1
     - 894
     - 206688
     - 4.33

An rf_steady run is one search, four to twenty transients of 300 RF cycles at 40 points a
cycle. pg_trim runs once for every mismatch sample (20 at each corner) and once more without
mismatch for the hysteresis row; each run is 50 DC sweeps of 701 points.

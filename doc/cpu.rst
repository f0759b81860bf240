CPU time
========

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit 6524a8d on 2026-12-26, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file, and its points are the data rows that ngspice reported in
that folder's logs. rf_precharge keeps its logs one folder lower, so its points are not
counted. The core is simulated from its extraction with parallel fingers merged, and bias and
pgood from their schematics.

The whole CI run took 6310 s. harvest.toml's benches took 24448 core-seconds in
164 runs, crossings.toml's 9320 in 355 runs and
core.toml's 5, so 9.4 core-hours in all, against an aim of 30 minutes and
3 core-hours. This is open and stands in signoff/pending (ci_cpu). signoff starts the runs in
the order of the rows that read them, the locked table's steady-state rows first, so the cold
starts begin after the first searches, and the one at slow_cold then runs over half an hour,
because PG rises 13.3 us into the start and the RF transient cost about 3.8 minutes a
microsecond there in this run (3244 s). ramp_slow at fast_hot takes steps of about 0.25 us once the rail nears the
knee and ran 1079 s. The crossings' 20 mismatch samples at each of eight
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
     - 15
     - 4245
     - 3.53
   * - idle
     - 1
     - 7
     - 2008
     - 3.32
   * - limiter_step
     - 3
     - 129
     - 45665
     - 2.83
   * - loop
     - 1
     - 31
     - 5106
     - 5.99
   * - pg_trim
     - 21
     - 25
     - 7020
     - 3.61
   * - ramp
     - 1
     - 24
     - 7674
     - 3.12
   * - ramp_slow
     - 1
     - 34
     - 11446
     - 2.94
   * - rf_steady
     - 4
     - 657
     - 99515
     - 6.60
   * - startup
     - 1
     - 3244
     - 5616
     - 577.60
   * - whole
     - 1
     - 1155
     - 205780
     - 5.61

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
     - 17
     - 4245
     - 4.00
   * - idle
     - 1
     - 5
     - 2008
     - 2.47
   * - limiter_step
     - 3
     - 138
     - 45666
     - 3.02
   * - loop
     - 1
     - 62
     - 5106
     - 12.13
   * - pg_trim
     - 21
     - 30
     - 7020
     - 4.24
   * - ramp
     - 1
     - 22
     - 7669
     - 2.91
   * - ramp_slow
     - 1
     - 35
     - 11452
     - 3.07
   * - rf_precharge
     - 1
     - 1386
     - 0
     - n/a
   * - rf_steady
     - 4
     - 598
     - 91002
     - 6.57
   * - startup
     - 1
     - 2143
     - 5616
     - 381.63
   * - whole
     - 1
     - 1146
     - 207120
     - 5.53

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
     - 17
     - 4245
     - 4.06
   * - idle
     - 1
     - 7
     - 2026
     - 3.59
   * - latch_resolve
     - 1
     - 8
     - 4032
     - 2.03
   * - limiter_step
     - 3
     - 120
     - 45664
     - 2.63
   * - loop
     - 1
     - 34
     - 5106
     - 6.62
   * - pg_trim
     - 21
     - 28
     - 7020
     - 3.98
   * - ramp
     - 1
     - 24
     - 7680
     - 3.16
   * - ramp_slow
     - 1
     - 1079
     - 33219
     - 32.47
   * - rf_steady
     - 4
     - 664
     - 101334
     - 6.55
   * - startup
     - 1
     - 1295
     - 5616
     - 230.66
   * - whole
     - 1
     - 1139
     - 206688
     - 5.51

An rf_steady run is one search, four to twenty transients of 300 RF cycles at 40 points a
cycle. pg_trim runs once for every mismatch sample (20 at each corner) and once more without
mismatch for the hysteresis row; each run is 50 DC sweeps of 701 points.

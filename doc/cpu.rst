CPU time
========

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit 0255a99 on 2026-12-25, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file, and its points are the data rows that ngspice reported in
that folder's logs. rf_precharge keeps its logs one folder lower, so its points are not
counted. The core is simulated from its extraction with parallel fingers merged, and bias and
pgood from their schematics.

The whole CI run took 3984 s. harvest.toml's benches took 15049 core-seconds in 124 runs,
crossings.toml's 6095 in 355 runs and core.toml's 4, so 5.9 core-hours in all, against an aim
of 30 minutes and 3 core-hours. The cold starts set the length: signoff started them 17 to
30 minutes in, after the first RF searches, and the one at slow_cold then ran 36 minutes,
because PG rises only 13.4 us into the start and the RF transient costs about 2.5 minutes a
microsecond there. The crossings' 20 mismatch samples at each of eight crossings (pg_trim and
clamp_iv) take most of their 6095 core-seconds, on the three cores that the Makefile gives
them beside harvest.toml. This is open and stands in signoff/pending.

Slow and cold
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - idle
     - 1
     - 4
     - 2008
     - 1.90
   * - limiter_step
     - 3
     - 91
     - 45664
     - 2.00
   * - loop
     - 1
     - 18
     - 5106
     - 3.55
   * - pg_trim
     - 21
     - 17
     - 7020
     - 2.38
   * - ramp
     - 1
     - 17
     - 7677
     - 2.23
   * - ramp_slow
     - 1
     - 29
     - 11464
     - 2.50
   * - rf_steady
     - 4
     - 342
     - 85054
     - 4.02
   * - startup
     - 1
     - 2182
     - 5616
     - 388.51
   * - whole
     - 1
     - 841
     - 205780
     - 4.09

Typical, for the benches that run there alone
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - clamp_iv
   * - rf_precharge
     - 1
     - 1045
     - 0
     - n/a
   * - startup
     - 1
     - 1463
     - 5616
     - 260.51

An rf_steady run is one search, four to nine transients of 300 RF cycles at 40 points a cycle.
pg_trim runs once for every mismatch sample (20 at each corner) and once more without mismatch
for the hysteresis row; each run is 50 DC sweeps of 701 points. The cold start at tt ran
1463 s and at fast_hot 896 s.

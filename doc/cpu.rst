CPU time
========

The tables below are still those of the schematic run of commit c72b4cf. Since then the core
is simulated from its extraction, which slows every run that holds it. A 60-cycle RF transient
at tt took 13.5 s on Magic's extraction, 7.1 s with its fingers merged (layout/reduce.py), and
about 5 s on the schematic (by-hand runs, commit 2a1fa7d). A cold start on the merged
extraction reaches PG about 7.6 us in at tt and runs about 25 minutes, against 17 minutes on
the schematic. In the fresh-clone CI run of commit 96efedc the crossings (on three cores) and
the core ended within 15 minutes, while harvest.toml started its cold starts only after its
RF searches, about 20 minutes in, so the run took about an hour on 8 cores. Its summed core
time was not read before this note was written, and the 3 core-hour budget is not shown to
hold.

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit c72b4cf on 2026-12-25, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file, and its points are the data rows that ngspice reported in
that folder's logs. rf_precharge keeps its logs one folder lower, so its points are not
counted.

The whole CI run took 1649 s, of which the spec check took 1629 s with signoff running
benches on every core. The cold start at tt is the longest single run (about 17 minutes),
so it sets the length of the spec check.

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
     - 1
     - 1
     - 242
     - 3.68
   * - idle
     - 1
     - 2
     - 2008
     - 0.88
   * - loop
     - 1
     - 3
     - 2712
     - 1.04
   * - pg_trim
     - 21
     - 40
     - 35017
     - 1.15
   * - ramp
     - 1
     - 15
     - 13268
     - 1.15
   * - ramp_slow
     - 1
     - 21
     - 17070
     - 1.21
   * - rf_steady
     - 4
     - 198
     - 92368
     - 2.14
   * - whole
     - 1
     - 351
     - 211761
     - 1.66

Typical, for the benches that run there alone
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Points a run
     - Milliseconds a point
   * - startup
     - 1
     - 1007
     - 584447
     - 1.72
   * - rf_precharge
     - 1
     - 412
     - not counted
     - not counted

An rf_steady run is one search, four to nine transients of 300 RF cycles at 40 points a cycle.
pg_trim runs once for every mismatch sample (20 at each corner) and once more without mismatch
for the hysteresis row; each run is 50 DC sweeps of 701 points.

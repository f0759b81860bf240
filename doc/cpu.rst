CPU time
========

The figures below come from the run folders of the sign-off run that ``.ci/run`` made on a
fresh clone of commit 512409a on 2026-12-26, on an 8-core machine, read by ``make cpu``
(harvest/cpu_report.py). A run's time is taken from the file stamps of its folder, from the
command file to the newest file below it. Its points are the data rows that ngspice reported in
the logs in and below that folder, and the cold start, whose transient ends at a stop condition
and prints no count of its own, echoes its row count itself. rf_steady and the model's runs save
only their measured window, so their milliseconds a point overstate what a computed point costs.
The core is simulated from its extraction with parallel fingers merged, and bias and pgood from
their schematics.

The whole CI run took 2498 s. harvest.toml's benches took 11320 core-seconds in 165
runs, crossings.toml's 4121 in 355 runs, coldstart.toml's 3998 in 5 runs and
core.toml's 4, so 5.4 core-hours in all. CI is within the 45 minutes that the plan sets
on 8 cores, but not within its 4 core-hours, nor the specification's 30 minutes, and a 2-core
machine would need about 2.7 hours, past the 7200 s at which a landing is refused, so ci_cpu stays in signoff/pending. The fresh-clone CI run of the next commit, c0796e4, which changed only documents, took 2513 s with the same worst figures. The Makefile runs
core.toml first and then the other three side by side, harvest.toml on five cores, crossings.toml
and coldstart.toml on two each. The cold start at tt (2035 s) is the last run to end,
because signoff starts it after the searches of the locked rows that stand before
main_cold_start.

What the changes did
--------------------

Seconds a run at slow_cold, against the fresh-clone CI run of commit 0f0d193 (doc/cpu.rst as
it stood then):

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - What changed
   * - rf_steady
     - 498
     - 144
     - trap over 120 cycles, a search from below the knee (4 to 9 runs)
   * - pg_trim
     - 22
     - 10
     - the code found bit by bit, 8 sweeps a sample instead of 20
   * - clamp_iv
     - 12
     - 8
     - code search on 2 mV steps
   * - startup
     - 2626
     - 1901
     - trap, stopped at PG once the rail has passed its peak, in coldstart.toml
   * - whole
     - 902
     - 661
     - trap at 20 points a cycle
   * - model
     - 1044
     - 773
     - trap, the transistors' searches shorter
   * - model_fit
     - none
     - 466
     - new, block runs, fit and the model's own PCE
   * - ramp_slow
     - 28
     - 19
     - in coldstart.toml; at fast_hot it ran 1062 s
   * - limiter_step
     - 105
     - 101
     - none

The figures that moved, worst over the corners in the README's table, against the same run of
commit 0f0d193:

- PCE at -16 dBm into 100 kohm: 57.788 % at slow_cold became 57.585 % at tt, and the stretch
  row's 57.845 % at tt became 57.585 %. Gear had read the pins' power 3 % low and the search
  had stopped on a chord into the clamp (Design failures, "Gear damped the L-match" and "Rail
  error read on the chord into the clamp").
- Rail at -19 dBm into 1 Mohm: 1.2036 V became 1.2045 V, and at -22 dBm 1.2021 V became 1.2027 V,
  for the same two reasons. The spread of the -19 dBm search from two pre-charges fell from
  1.602 mV to 0.771 mV.
- The match's shares: 99.577 % out of the port became 99.994 %, and 64.457 % at the pins became
  65.955 %.
- The cold start: 2.391 V at slow_cold became 2.3977 V, and at tt the peak is 2.1962 V at 13.48
  us where the run had stopped at 2.12 V (Design failures, "Cold start at tt stopped before its
  peak").
- whole's highest rail: 1.1201 V at slow_cold became 1.1311 V.
- The model: its rail error at most 0.3238 % (was 0.385 %), its own PCE at least 57.331 % (was
  57.489 %), its input resistance within 3.711 % (was 3.6922 %).

- The search's own rows moved within their limits. The worst delivered-power error is 0.3119 %
  (was 0.9475 %) and the worst implied rail error 0.9571 mV at tt, -16 dBm into 100 kohm (was
  0.8933 mV), because the rail error is now bounded from the charging side.
- The crossings' rail at -10 dBm into 1 Mohm: 1.2269 V at ss_bcs_hot became 1.2264 V.

Every other row of the three tables read the same worst figure.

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
     - 8
     - 2144
     - 3.59
   * - idle
     - 1
     - 6
     - 2008
     - 2.90
   * - limiter_step
     - 3
     - 101
     - 41453
     - 2.43
   * - loop
     - 1
     - 18
     - 6510
     - 2.82
   * - model
     - 1
     - 773
     - 147122
     - 5.25
   * - model_fit
     - 1
     - 466
     - 93499
     - 4.98
   * - pg_trim
     - 21
     - 10
     - 2875
     - 3.62
   * - ramp
     - 1
     - 13
     - 3462
     - 3.72
   * - rf_steady
     - 4
     - 144
     - 13812
     - 10.39
   * - whole
     - 1
     - 661
     - 137211
     - 4.81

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
     - 3.68
   * - idle
     - 1
     - 5
     - 2008
     - 2.65
   * - limiter_step
     - 3
     - 109
     - 41454
     - 2.63
   * - loop
     - 1
     - 29
     - 6510
     - 4.48
   * - model
     - 1
     - 620
     - 133515
     - 4.64
   * - model_fit
     - 1
     - 467
     - 93499
     - 5.00
   * - pg_trim
     - 21
     - 11
     - 2875
     - 3.88
   * - ramp
     - 1
     - 13
     - 3457
     - 3.85
   * - rf_precharge
     - 1
     - 318
     - 31823
     - 10.00
   * - rf_steady
     - 4
     - 90
     - 9009
     - 9.97
   * - startup
     - 1
     - 2035
     - 371878
     - 5.47
   * - whole
     - 1
     - 671
     - 138186
     - 4.86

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
     - 10
     - 2144
     - 4.44
   * - idle
     - 1
     - 7
     - 2026
     - 3.23
   * - latch_resolve
     - 1
     - 8
     - 4032
     - 2.04
   * - limiter_step
     - 3
     - 86
     - 41452
     - 2.07
   * - loop
     - 1
     - 15
     - 6510
     - 2.38
   * - model
     - 1
     - 652
     - 129514
     - 5.03
   * - model_fit
     - 1
     - 416
     - 93499
     - 4.45
   * - pg_trim
     - 21
     - 11
     - 2875
     - 3.96
   * - ramp
     - 1
     - 10
     - 3468
     - 3.02
   * - rf_steady
     - 4
     - 107
     - 10610
     - 10.10
   * - whole
     - 1
     - 673
     - 137279
     - 4.91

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
     - 2.58
   * - startup
     - 1
     - 1901
     - 344019
     - 5.53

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
     - 1062
     - 29007
     - 36.61
   * - startup
     - 1
     - 996
     - 192422
     - 5.17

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
     - 21
     - 7240
     - 2.86

An rf_steady run is one search, four to nine transients of 120 RF cycles at 40 points a cycle
with the trim search before them. pg_trim runs once for every mismatch sample (20 at each
corner) and once more without mismatch for the hysteresis and span rows; a sample sweeps 8 or
9 codes and the nominal run 12 or 13, each of 351 points. ramp_slow at fast_hot costs 37 ms a
point against 2.6 ms at the other corners, because ngspice cuts its steps as the rail nears the
knee from 10 ms on (Design failures, "ramp_slow past its time-out"); it is not mended here.

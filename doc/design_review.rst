Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, and worked each case by hand from the kit's model files. Two
further cases came from a second reading of the plan. Every finding changed the plan, and no
limit of the specification was eased. The last column names the bench or run that covers each
case and, where it has run, what it gave in the fresh-clone CI run of commit c72b4cf.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A knee of two stack V_GS and the clamp V_GS moves 330 to 500 mV between ss at 0 C and
       ff at 70 C, more than the 350 mV between the -19 dBm and -10 dBm rail limits. Placed for
       fast_hot, slow_cold clamps 40 uA only at 1.4 V.
     - Blocks rail_m19dbm or rail_m10dbm
     - The stack is loaded by ILIM, a copy of the reference current, through rhigh, so its knee
       drifts like the reference. A weak pull-down sets a knee with the reference off.
     - clamp_iv at every corner (rows clamp_at_095 and clamp_at_130) and startup's vrail_max_v
       (row startup_rail_max). Worst clamp current at 1.3 V 115 uA (fast_hot), at 0.95 V
       0.59 uA (fast_hot, open), highest cold-start rail 1.25 V. The passive crossings were run
       by hand on the limiter alone and stand in signoff/pending.
   * - R2
     - At fast_hot the bias currents grow 1.5 to 1.7 times, housekeeping reaches 0.45 uA and a
       clamp allowed 2 uA at 0.95 V drops PCE to 33 %.
     - Blocks pce_m16dbm at fast_hot
     - Budgets per corner: clamp at most 0.25 uA at 0.95 V, housekeeping 450 nA, rectifier
       alone at least 40 % at the extreme corners.
     - rf_steady, idle (row housekeeping_corners) and clamp_iv at fast_hot in the fresh-clone
       CI run of commit 0f0d193: PCE 58.26 % at -16 dBm into 100 kohm (load power at the rest
       rail over delivered power), idle 0.562 uA (over the 450 nA budget, open, with three
       attempts recorded in doc/attempts), clamp at 0.95 V at most 0.245 uA over 20 samples
       (met).
   * - R3
     - 200 RF cycles are 210 ns against a rail time constant of tens of microseconds, so a
       bench that only pre-charges the rail prints its own pre-charge.
     - Blocks rail_m19dbm, rail_m10dbm and model_rail
     - Source level and pre-charge are searched together until delivered power is within 1 %
       and the storage capacitor's mean current is within 1 % of the load current. A failed
       search prints no figure and exits non-zero.
     - Rows rf_power_error_* and rf_cap_error_*, and rf_precharge_spread, which runs -19 dBm
       from 0.80 V and 1.10 V at tt (spread 1.602 mV, by-hand run on the extracted core with
       the search that takes the rail's conductance against the pre-charge; doc/failures.rst,
       Rail conductance read from a fallen rail). tests/test_steady.py holds a synthetic I(V)
       with a known zero, a steep clamp, one with no zero and a slowly decaying clamp gate.
   * - R4
     - If the trim search re-expands the netlist for every code, each code runs on a new
       mismatch draw and the trimmed threshold passes or fails by chance.
     - Blocks pg_rise
     - One ngspice session a sample. Codes are set by altering the strap resistors and the
       temperature by an option, never by a reset.
     - pg_trim sweeps the mid code first and last in every sample and fails when the two
       differ by more than 0.1 mV. All 63 runs repeated within 0.02 mV.
   * - R5
     - With the reference at 30 % of nominal, V_T falls to about 0.40 V and PG latches high at
       a 0.70 V rail. The ramp bench ran the mid code, not the trimmed one.
     - Risks ramp_pg_low
     - PG is gated by reference-good. ramp, ramp_slow, whole and startup run the code that the
       27 C search picks.
     - ramp at every corner and ramp_slow (rows ramp_slow_*): first PG rise at 1.18 V on the
       fast ramp and 0.90 V on the slow one, worst corners. The run with three times the
       bias-node capacitance was made by hand on the blocks alone (PG 4.4 to 7.5 us after the
       ramp) and is not in CI.
   * - R6
     - A measure that finds nothing still prints a number: a sweep stopped at PG's fold, a
       threshold outside the sweep, a source loop stopped at its cap.
     - Risks pg_rise, rail_m10dbm, pce_m16dbm
     - Measurement is Python that raises on a missing crossing, a short sweep, a sweep that
       starts in the wrong state, an unparsed line and a search that runs out of runs. Every
       run is a fresh ngspice, so no measure keeps a value from an earlier one.
     - tests/test_waveform.py, tests/test_benches.py and tests/test_steady.py.
   * - R7
     - A 7 to 12 Mohm stack pull-down with 0.3 to 1 pF of clamp gate leaves 13 to 36 deg of
       margin, and the plan rated the loop at 50 uA, below the -10 dBm clamp current.
     - Blocks limiter_loop
     - A cmim across the stack adds a zero. loop runs at 50 uA and at the -10 dBm current with
       100 pF and 10 nF and prints the worst.
     - loop at every corner: worst 54.9 deg at slow_cold, 100 pF, 80 uA.
   * - R8
     - whole charged from 0.80 V at slow_cold ran about 650k steps and CI came to 150 to 190
       CPU-minutes.
     - Risks main and the CI time
     - whole starts with the bias at its operating point and the rail at 0.85 V. 20 points a
       cycle where no power is measured. Every bench sets minutes.
     - doc/cpu.rst records each bench's time per point at slow_cold and CI's total time
       (1649 s).
   * - S1
     - The model's input impedance is a function of power alone. Into 20 kohm at -16 dBm the
       rail is about 0.45 V and the input resistance about 1 kohm, not the 3.2 kohm that the
       model gives, and the only row on the model compares the rail.
     - Risks the model's charge-up and load curves
     - The model's input resistance and capacitance are fitted over delivered power and rail
       voltage, and compared with transistors at a second load.
     - Not built yet: listed in signoff/pending with the model.
   * - S2
     - A trim code shared with the limiter corrects pgood's own mismatch and moves the clamp
       knee by about 55 mV, so a corner clamping at 1.27 V reaches 1.32 V.
     - Risks rail_m10dbm and rail_m19dbm
     - TRIM stays out of the limiter, whose ports are VRAIL, ILIM and VSS alone.
     - clamp_iv runs with the extreme codes 0 and 15 on pgood and prints the worst of both.

The limiter of R1, R7 and S2 (a threshold stack on ILIM, kept off the TRIM code) was later
replaced by a shunt regulator whose divider tap follows the TRIM code (D1 and T1 below), so the
figures of the first table are those of the stack limiter.

Second review
-------------

The first circuit was then measured outside its sign-off corners, and its netlists and benches
were read again with short single-corner runs (D1 to D7). The limiter was replanned as a shunt
regulator referred to the trimmed V_T, and the changed plan was worked through by hand once more
by a reviewer who had only the specification and the plan (T1 to T5). Every finding changed the
plan, and no limit of the specification was eased. The last column names the run that shows
each case, with its result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The stack limiter's knee is a sum of thresholds. At 1.3 V the core sank 4.3 uA at ss and
       70 C and 0.84 uA at ss with bcs passives, and -10 dBm into 1 Mohm settled at 1.346 V and
       1.371 V there.
     - Blocks rail_m10dbm inside the specification's ranges
     - The limiter is a shunt regulator: an rhigh divider of the rail with a tap set by the
       TRIM code, an amplifier against V_T whose tail grows with the error, a wide NMOS clamp
       and a cmim from the rail to the clamp gate.
     - clamp_iv over 20 samples at 0 and 70 C at the corners and crossings: 467 to 1415 uA at
       1.3 V and knees of 1.130 to 1.226 V (schematic, commit c2f7d9e); 488 to 1249 uA and
       1.137 to 1.223 V at fast_hot on the extracted core (commit 8bf7a24). rail_m10dbm at the
       ss crossings runs in signoff/crossings.toml.
   * - D2
     - Power-good runs on 15 nA through an NMOS-only tap mux and lags a rail that moves at
       10 mV/us; every threshold bench is a DC sweep.
     - Risks ramp_pg_low
     - The comparator and mux are to follow 10 mV/us within 25 mV of their static thresholds.
     - Open. No pg_slew bench is built yet, and the item stands in signoff/pending.
   * - D3
     - Untrimmed, the threshold runs from 0.78 V (ff, wcs) to 1.03 V (ss, bcs), so the passive
       crossings trimmed at the ends of the code range.
     - Risks pg_rise at the crossings
     - The trim range spans at least 0.75 to 1.08 V untrimmed, with every corner and crossing
       two codes inside it.
     - pg_trim over 20 samples picks codes 3 to 5 at ss_bcs_cold and 10 to 13 at ff_wcs_hot
       (commit dd79135), and the untrimmed span that codes 2 to 13 trim is 0.747 to 1.123 V at
       slow_cold (commit a24e475). Rows trim_code_range (both configurations), trim_span_low and
       trim_span_high.
   * - D4
     - The first-cut L-match passed 65 % of the available power, so the benches set in
       available power ran 1.8 dB low.
     - Risks main_cold_start
     - The match is solved again on the extracted core and checked in the large-signal run.
     - rf_steady at tt, -16 dBm into 100 kohm on the extracted core: 99.6 % of the available
       power leaves the port and 64.3 % reaches the pins (commit 3337898). match_port_share is
       met. match_delivered_share is out of reach with coils of Q 30 (at most about 70 % at
       8 kohm), with three recorded attempts on the row, and stands in signoff/pending.
   * - D5
     - The loop bench injected a current into the rail from an ideal source, which moved the
       rail pole 100 to 300 times.
     - Risks limiter_loop
     - The loop is fed through the rectifier's output resistance and broken at the clamp gate.
     - harvest/loop.py breaks the loop at the clamp gate with a Tian probe, fed through 137 kohm
       from 8.7 V (the rectifier at -10 dBm at tt). Worst case 10 nF at 5 uA: 51.5 deg at
       fast_hot on the extracted core after CC was widened to 60 um (commit 8bf7a24), then
       32.6 deg once MGD came in, and 45.5 deg with MGD at 0.5/4 (commit 9f7c800). Every
       crossing gave at least 50.8 deg.
   * - D6
     - At -10 dBm the largest terminal voltage in the core was 1.393 V against the kit's 1.6 V
       for sg13_lv devices, and no bench watches node peaks.
     - Risks device stress
     - rf_steady at -10 dBm is to print the highest terminal voltage across any core device.
     - Open. The node-peak figure is not built yet, and the item stands in signoff/pending.
   * - D7
     - The steady-state search rang where delivered power grows as the fourth power of the
       source, so the -22 dBm stretch row printed nothing at tt and slow_cold.
     - Risks every RF row
     - The amplitude step follows the power law measured between the last two runs, and the
       pre-charge bracket takes only runs near the target power.
     - The held-out case in tests/test_steady.py passes without its xfail mark, and the -22 dBm
       stretch row converged at tt and slow_cold on the extracted core. At fast_hot the first
       run, pre-charged above the rail's rest point, delivered negative power and the search
       stopped. The search now starts lower after such a run and steps off a pre-charge that a
       loosely matched run pins, and fast_hot settled at 1.2024 V (commit 9f7c800).
   * - T1
     - With the knee at 1.25 V, trim errors reach the knee 1.39 times larger and the worst
       sample at 70 C clamps at about 1.32 V.
     - Blocks rail_m10dbm over mismatch
     - Knee centred at 1.20 V with a budget to at most 1.285 V.
     - clamp_iv prints vknee_v at 0 and 70 C for every sample; row limiter_knee (1.10 to
       1.285 V). 1.156 to 1.224 V at tt over 20 samples on the extracted core (commit
       ebd1f99).
   * - T2
     - A V_GS-stack backup for the reference-off case spreads 330 to 500 mV and fits no window.
     - Blocks startup_rail_max or the 0.95 V budget
     - No stack. The amplifier's output is high-impedance until reference-good, and the cmim
       from the rail bounds the clamp gate.
     - startup runs at tt, slow_cold and fast_hot and prints vrail_max_v (row
       startup_rail_max). Open after three attempts (doc/failures.rst): with CC at over twenty
       gate capacitances the gate followed the rail and held a cold start at 0.35 V; with the
       gate held low until reference good (MGD) the rail reached 2.122 V at tt and 2.391 V at
       slow_cold (fresh-clone CI run of commit 0255a99); and a switched cmim divider on the
       gate, reviewed below, locks a weak input up at fast_hot. The row stands in signoff/pending.
   * - T3
     - A cmim alone leaves 140 to 230 mV of overshoot charging 1 nF at -10 dBm, and an
       error-driven tail alone leaves 5 to 15 deg at 10 nF.
     - Blocks limiter_loop
     - Both, with the tail growing beyond about 20 mV of error.
     - limiter_step with 100 pF, 1 nF and 10 nF peaked at 1.217 V at tt, 1.272 V at slow_cold
       and 1.239 V at fast_hot (schematic, commit c2f7d9e), and at 1.277 V at slow_cold on the
       extracted core (commit ebd1f99); row limiter_step_peak.
   * - T4
     - A 1 % test on the capacitor's current cannot close on a clamped rail, and mismatch
       samples on rf_steady would use up CI's time.
     - Blocks rail_m10dbm
     - rf_steady converges on the rail error that the residual current implies (1 mV) and runs
       at the nominal sample; the spread over mismatch comes from clamp_iv. The 1 % rows on the
       capacitor's current were replaced by the rail-error rows.
     - rf_rail_error rows at 1 mV; rf_precharge_spread at tt; rf_steady at the nominal sample.
       doc/cpu.rst gives each bench's time.
   * - T5
     - V_T lags I_ref by 7 to 15 us, so a reference-good taken from I_ref lets PG rise at a
       0.6 to 0.75 V rail, and the limiter would regulate to a low V_T.
     - Risks ramp_pg_low and the start-up rows
     - Reference-good comes from a mirror of the threshold diode's current and also enables the
       limiter's amplifier.
     - ramp prints vt_at_good_v and vrail_at_good_v: reference-good with V_T at 0.458 V (final
       0.363 V) and a 1.108 V rail at tt, 0.384 V (final 0.392 V) and 1.185 V at slow_cold,
       0.407 V (final 0.350 V) and 0.756 V at fast_hot (commit dd79135).


Review of the switched divider on the clamp gate
------------------------------------------------

To bound the rail before reference good, MGD was made to join a cmim CG of 8.4 pF to the clamp
gate, so that CC, CG and the gate held the gate at about 0.38 of the rail. A reviewer with only
the specification and the changed plan worked cases through it from the kit's device models
before the change was kept. The clamp was described to the reviewer as 64/1, four times its
drawn 16/1, so the review's held rails read about 0.15 V low, which does not change a finding.
The change was withdrawn (commit 95ef2a8).

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A divider holds the gate at one share of the rail at any current, so a weak input is
       held low before reference good: 0.35 to 0.53 V at -19 dBm at the fast and hot corners,
       where the reference does not start.
     - Blocks the cold start at -19 dBm
     - Withdraw the divider. No one share serves both ends (S2).
     - By-hand run on the schematic with a 5 uA feed at ff and 70 C: the rail stopped at 0.47 V
       and reference good did not rise within 40 us. On the extracted core the divider held
       the -10 dBm start at tt to 0.866 V (startup, commit cec3008).
   * - S2
     - Holding 1.25 V at ss and 0 C with 100 uA needs a share of at least 0.27, and letting
       15 uA reach 0.6 V at ff and 70 C needs at most 0.21.
     - Blocks a resized CG
     - None with a fixed share; a reference that runs early is needed.
     - startup_rail_max stays in signoff/pending.
   * - S3
     - The plan's figures for the held rail came from a feed stiffer than the rectifier.
     - Risks every row shown with that feed
     - Feed the rail through a source whose power is at most the rectifier's output.
     - The rejected figures were not used; startup on the extracted core gave 0.866 V at tt.
   * - S4
     - After reference good a rising rail lifts the gate through CC, and the amplifier lowers
       it with a few nanoamps, so the rail climbs at about 0.35 mV/us and PG can wait.
     - Risks PG timing at weak inputs
     - The adaptive tail must also grow with a rail below the knee.
     - Holds for MGD to ground too. Fed 1.45 V through 70 kohm at ff and 70 C, PG rose at
       9.1 us with MGD at 2/0.5 and 26.2 us at 0.5/4 (schematic, by-hand runs). Open, in
       doc/failures.rst.
   * - S5
     - MGD off at ff and 70 C passes 9.5 nA into the gate.
     - Risks limiter_loop
     - A long MGD.
     - MGD is 0.5/4 (1.3 nA): loop 45.5 deg at fast_hot (commit 9f7c800).
   * - S6
     - The gate node has no DC path before reference good, so its charge follows leakage.
     - Risk
     - Withdrawn with S1.
     - With MGD to ground the node is held.
   * - S7
     - The clamp with its gate at 0 V leaks about 0.17 uA at 0.95 V at ff and 70 C.
     - Blocks clamp_at_095 at fast_hot (open before the change)
     - A longer clamp. The clamp stayed 16/1, because its leakage scales with W/L and a
       weaker clamp would not hold limiter_step at slow_cold (a stacked clamp was tried,
       doc/failures.rst). The 0.25 uA was met instead by reading the current on resolved
       rectifier stages and by cutting the limiter's bias mirror from I_ref to about I_ref/6.
     - clamp_iv at fast_hot and the ff crossings, 20 samples at 0 and 70 C: at most
       0.245 uA (fast_hot and ff_cold, sample 17), met; the clamp leaks about 0.14 uA of it
       (fresh-clone CI run of commit 6524a8d, by-hand split in doc/failures.rst).
   * - S8
     - A bench that starts the reference during its run would read the clamp's current while
       the gate decays.
     - Risks housekeeping
     - idle starts from a settled operating point with reference good high.
     - idle runs from its DC operating point (benches/idle.sp).
   * - S9
     - The core has no reference-good port, so a core-alone bench leaves the gate undefined.
     - Risks the core's rows
     - None needed: the core has an EN port, tied to the rail in benches/core_clamp.sp.
     - signoff run signoff/core.toml (LVS and core_clamp_130).

Cases found harmless: a hand-over above the knee (it cannot be reached with a power-limited
feed), cmim corners and extraction parasitics on the divider, MGD's charge injection, the ramp
rows (driven by a stiff source) and the static current of MGD and its inverter.


Review of the clamp-gate hold released by PG
--------------------------------------------

To cure the creep below the knee (S4), MGD's inverter was made to take PG instead of reference
good, so that the clamp gate stays at 0 V until the rail has passed the rising threshold. A
reviewer with only the specification and the changed plan worked the cases below from the
kit's device models and small decks of the clamp, MGD and the inverter, with a stand-in
amplifier and a -10 dBm feed of 2.3 V through 33 kohm. The rails of H1 to H3 are the
reviewer's estimates from that stand-in, not runs of the circuit. The change was not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With the reference running and the rail at 0.80 V when -10 dBm arrives into 100 pF, the
       rail rises at about 0.4 V/us and passes 1.3 V before a comparator with a 1 to 5 us
       delay raises PG. The gate then starts from 0 V at a high rail: 1.38 to 2.00 V, against
       1.12 to 1.18 V with the hold released by reference good.
     - Breaks the 1.3 V budget of the plan's step and start-up rows
     - Keep the release at reference good, and cure the creep with a pull-down that grows
       with a rail below the knee and leaves fast rises to CC.
     - Not built. limiter_step starts at 1.0 V, where PG is already high, so a case starting
       below the threshold is to come with that fix.
   * - H2
     - A cold start with the rail above 2 V when the reference runs holds the gate for the PG
       delay as well, 5 to 6 us more.
     - Harmless for the change
     - None
     - startup (startup_rail_max stays open).
   * - H3
     - A low glitch on PG while clamping lets MGD discharge the gate at about 3 V/us: 1.32 to
       1.48 V at 100 pF for 200 ns.
     - Risk
     - A slow inverter, so that MGD acts only on a PG that stays low for about 1 us.
     - Not built.
   * - H4
     - PG falls on a load step. In the 100 kohm to 1 Mohm range it does not fall at -10 dBm,
       and below the knee the clamp is off anyway.
     - Harmless
     - None
     - Not built.
   * - H5
     - The loop and limiter_step from 1.0 V run with PG high, so they are as before. The
       inverter adds 4 fF to PG.
     - Harmless
     - None
     - signoff run signoff/core.toml passed on the changed core (LVS, DRC, core_clamp_130).
   * - H6
     - Idle at 1.0 V: PG is high, so MGD is off as before.
     - Harmless
     - None
     - Not run.
   * - H7
     - PG is the chip's pin, so a short on it would disable the limiter.
     - Risk
     - Drive MGD from inside pgood, with the pin buffered apart.
     - Not built.
   * - H8
     - Above PG the creep remains: a rise from 0.93 V lifts the gate about 0.17 V, where the
       clamp at ff and 70 C takes microamps.
     - Risk for the charge-up record
     - The pull-down of H1.
     - Fed 1.45 V through 70 kohm into 100 pF at ff and 70 C on the changed extracted core:
       PG at 10.5 us, rail 1.099 V at 20 us and 1.127 V at 60 us, against PG at 12.2 us and
       0.875 V and 0.938 V on the committed core (by-hand runs, doc/failures.rst).

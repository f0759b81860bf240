Design review
=============

The front end's plan was reviewed before any circuit was designed, again when the limiter was
replanned as a shunt regulator, and for two later changes to the clamp gate. Each review saw
only the specification and the plan or its change, and worked concrete cases from the kit's
device models. Every finding of the first two reviews changed the plan, the two later changes
were not kept, and no limit of the specification was eased.

Each table gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. "CI 0f0d193" is the fresh-clone CI run of commit 0f0d193 (the README's
results table and Crossings), which ran the core from its extraction and bias and pgood from
their schematics.


First review
------------

The cases were worked by hand from the plan, S1 and S2 on a second reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A knee of two stack V_GS and the clamp V_GS moves 330 to 500 mV from ss at 0 C to ff at
       70 C, more than the 350 mV between the -19 and -10 dBm rail limits.
     - Blocks rail_m19dbm or rail_m10dbm
     - A stack on ILIM through rhigh, so that its knee drifts like the reference. Replaced by
       the shunt regulator (D1).
     - clamp_iv (clamp_at_095, clamp_at_130) and startup. CI 0f0d193: at most 0.245 uA at
       0.95 V and at least 396 uA at 1.3 V (met), cold-start rail 2.391 V (open).
   * - R2
     - At fast_hot the bias grows 1.5 to 1.7 times and a clamp allowed 2 uA at 0.95 V drops
       PCE to 33 %.
     - Blocks pce_m16dbm at fast_hot
     - Budgets per corner: clamp 0.25 uA at 0.95 V, housekeeping 450 nA, rectifier
       alone 40 %.
     - rf_steady, clamp_iv and idle at fast_hot. CI 0f0d193: PCE 58.26 % at -16 dBm, clamp
       0.245 uA (met), idle 0.562 uA (open, three attempts).
   * - R3
     - 200 RF cycles are 210 ns against a rail time constant of tens of microseconds, so a
       bench that only pre-charges the rail prints its pre-charge.
     - Blocks rail_m19dbm, rail_m10dbm and model_rail
     - Source level and pre-charge are searched together until delivered power is within 1 %
       and the rail error that the capacitor's residual current implies is within 1 mV.
     - rf_power_error_*, rf_rail_error_*, rf_precharge_spread and tests/test_steady.py.
       CI 0f0d193: within 0.948 % and 0.893 mV, spread 1.602 mV.
   * - R4
     - A trim search that re-expands the netlist for every code runs each code on a new
       mismatch draw.
     - Blocks pg_rise
     - One ngspice session a sample, with codes set by altering the strap resistors, never by
       a reset.
     - pg_trim fails when the mid code, swept first and last, moves by more than 0.1 mV. In
       the fresh-clone CI run of commit c72b4cf all 63 runs repeated within 0.02 mV.
   * - R5
     - With the reference at 30 % of nominal, PG latches high at a 0.70 V rail, and the ramp
       bench ran the mid code.
     - Risks ramp_pg_low
     - PG is gated by reference good, and ramp, ramp_slow, whole and startup
       run the code that the 27 C search picks.
     - ramp and ramp_slow. CI 0f0d193: first PG rise at 1.045 V or above (10 us ramp) and
       0.899 V (10 ms ramp). Three times the bias-node capacitance gave PG 4.4 to 7.5 us after
       the ramp (by-hand run on the blocks alone, commit not recorded).
   * - R6
     - A measure that finds nothing still prints a number.
     - Risks pg_rise, rail_m10dbm, pce_m16dbm
     - Python measures raise on a missing crossing, a short sweep, a wrong start state, an
       unparsed line or a search out of runs. Every run is a fresh ngspice.
     - tests/test_waveform.py, tests/test_benches.py and tests/test_steady.py.
   * - R7
     - A 7 to 12 Mohm stack pull-down on 0.3 to 1 pF of gate leaves 13 to 36 deg, and the plan
       rated the loop below the -10 dBm clamp current.
     - Blocks limiter_loop
     - A cmim across the stack for a zero, and loop at 50 uA and the -10 dBm current with
       100 pF and 10 nF.
     - loop (limiter_loop). CI 0f0d193: 45.45 deg at fast_hot, at least 50.71 deg at the
       crossings.
   * - R8
     - whole charged from 0.80 V at slow_cold ran about 650k steps, and CI came to 150 to 190
       CPU-minutes.
     - Risks main and the CI time
     - whole starts from the bias's operating point at 0.85 V, 20 points a cycle where no
       power is measured, and every bench sets minutes.
     - CPU time. CI 0f0d193: 5419 s and 8.4 core-hours against an aim of 30 minutes and
       3 core-hours (open, ci_cpu), whole at slow_cold 902 s, the cold start 2626 s.
   * - S1
     - The model's input impedance depended on power alone, and no model row compared it.
     - Risks the model's charge-up and load curves
     - Input R and C fitted over power and rail, compared with the transistors at 30 kohm.
     - model bench (model_rail, model_rin). CI 0f0d193: within 0.385 % and 3.69 %. The load
       curves and charge-up are not built (model, pending).
   * - S2
     - A trim code shared with the limiter moves the knee by about 55 mV, so a corner at
       1.27 V reaches 1.32 V.
     - Risks rail_m10dbm and rail_m19dbm
     - TRIM kept out of the stack. The shunt regulator takes TRIM on purpose (T1).
     - clamp_iv searches the code and reads the knee in one draw (limiter_knee). CI 0f0d193:
       closest 1.2407 V to the 1.10 to 1.285 V window.

The stack limiter of R1, R7 and S2 was replaced by the shunt regulator of D1. In the
fresh-clone CI run of commit c72b4cf, on the schematic, it gave at worst 115 uA at 1.3 V and
0.59 uA at 0.95 V (fast_hot), a cold-start rail of 1.25 V and 54.9 deg of loop margin
(slow_cold, 100 pF, 80 uA). Its passive crossings were run by hand on the limiter alone, and S2
was covered by clamp_iv at codes 0 and 15.


Second review
-------------

The first circuit was measured outside its sign-off corners with short runs on the schematic
(D1 to D7), and the replanned shunt regulator was worked by hand (T1 to T5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The stack's knee is a sum of thresholds. At -10 dBm into 1 Mohm the rail settled at
       1.346 V (ss, 70 C) and 1.371 V (ss, bcs).
     - Blocks rail_m10dbm inside the specification's ranges
     - A shunt regulator: a TRIM-set rhigh tap, an amplifier against V_T with an adaptive
       tail, a wide clamp and a cmim from the rail to its gate.
     - clamp_iv, and rail_m10dbm at the ss crossings. Schematic, commit c2f7d9e: 467 to
       1415 uA at 1.3 V. CI 0f0d193: at least 396 uA at 1.3 V, rail at most 1.2269 V
       (ss_bcs_hot).
   * - D2
     - Power-good on 15 nA lags a rail moving at 10 mV/us, and every threshold bench is DC.
     - Risks ramp_pg_low
     - Follow 10 mV/us within 25 mV of the static thresholds.
     - Open. The built comparator fails it, because it falls late on a falling rail. No bench
       of the project measures it yet (pg_slew, pending).
   * - D3
     - Untrimmed, the threshold runs from 0.78 V to 1.03 V, so the passive crossings trimmed
       at the ends of the code range.
     - Risks pg_rise at the crossings
     - A trim range of at least 0.75 to 1.08 V untrimmed, every corner two codes inside it.
     - trim_code_range, trim_span_low, trim_span_high. CI 0f0d193: codes 2 to 13 held, span
       0.746 to 1.122 V.
   * - D4
     - The first-cut L-match passed 65 % of the available power, so the benches ran 1.8 dB
       low.
     - Risks main_cold_start
     - Solve the match again on the extracted core and check it in the large-signal run.
     - match_port_share and match_delivered_share. CI 0f0d193: 99.577 % out of the port
       (met), 64.457 % at the pins (out of reach at Q 30, pending).
   * - D5
     - The loop bench fed the rail from an ideal current, which moved the rail pole 100 to
       300 times.
     - Risks limiter_loop
     - Feed through the rectifier's output resistance and break the loop at the clamp gate.
     - loop with a Tian probe, fed through 137 kohm from 8.7 V. CI 0f0d193: 45.45 deg at
       fast_hot, at least 50.71 deg at the crossings.
   * - D6
     - At -10 dBm a core terminal reached 1.393 V against the kit's 1.6 V, and no bench
       watches node peaks.
     - Risks device stress
     - rf_steady at -10 dBm is to print the highest terminal voltage.
     - Open, not built (device_stress, pending).
   * - D7
     - The search rang where power grows as the fourth power of the source, so the -22 dBm
       row printed nothing at tt and slow_cold.
     - Risks every RF row
     - The amplitude follows the measured power law, and only near runs bound the bracket.
     - tests/test_steady.py, held-out case without xfail. CI 0f0d193: the -22 dBm
       row at least 1.2021 V.
   * - T1
     - With the knee at 1.25 V, trim errors reach it 1.39 times larger, and the worst sample
       at 70 C clamps at about 1.32 V.
     - Blocks rail_m10dbm over mismatch
     - Knee centred at 1.20 V with a budget to 1.285 V.
     - limiter_knee at 0 and 70 C for every sample. CI 0f0d193: closest 1.2407 V (tt) and
       1.2514 V at the crossings.
   * - T2
     - A V_GS-stack backup for the reference-off case spreads 330 to 500 mV and fits no
       window.
     - Blocks startup_rail_max or the 0.95 V budget
     - No stack. The amplifier's output is high-impedance until reference good, and the
       cmim from the rail bounds the clamp gate.
     - startup (startup_rail_max). CI 0f0d193: 2.391 V at slow_cold, out of reach after
       three attempts.
   * - T3
     - A cmim alone overshoots 140 to 230 mV charging 1 nF, and an adaptive tail alone leaves
       5 to 15 deg at 10 nF.
     - Blocks limiter_loop
     - Both, with the tail growing beyond about 20 mV of error.
     - limiter_step from a rail held at 1.0 V (100 pF to 10 nF) or on the knee, fed at the
       corner. Open: 1.4000 V at slow_cold and 1.3683 V at fast_hot (CI 73e5826), because CC
       alone lifts the gate.
   * - T4
     - A 1 % test on the capacitor's current cannot close on a clamped rail, and mismatch
       samples on rf_steady would use up CI's time.
     - Blocks rail_m10dbm
     - Converge on the implied rail error (1 mV) at the nominal sample, and take the spread
       over mismatch from clamp_iv.
     - rf_rail_error_* and rf_precharge_spread. CI 0f0d193: at most 0.893 mV, spread
       1.602 mV.
   * - T5
     - V_T lags I_ref by 7 to 15 us, so a reference good taken from I_ref lets PG rise at a
       0.6 to 0.75 V rail.
     - Risks ramp_pg_low and the start-up rows
     - Reference good from a mirror of the threshold diode's current, also enabling the
       limiter's amplifier.
     - ramp prints V_T and the rail at reference good. Commit dd79135 (bias and pgood
       schematic): V_T at 98 % of its final value or more, rail 1.108, 1.185 and 0.756 V
       (tt, slow_cold, fast_hot).


Review of the switched divider on the clamp gate
------------------------------------------------

MGD was made to join an 8.4 pF cmim (CG) to the clamp gate before reference good, so that CC
and CG held the gate at about 0.38 of the rail. The clamp was described to the review as 64/1,
four times its drawn 16/1, so its held rails read about 0.15 V low, which changes no finding.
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
     - A divider holds a weak input at one share of the rail, 0.35 to 0.53 V at -19 dBm at
       the fast and hot corners, where the reference does not start.
     - Blocks the cold start at -19 dBm
     - Withdraw the divider (S2).
     - Fed 5 uA at ff and 70 C the rail stopped at 0.47 V (by-hand run on the schematic).
       startup at tt held 0.866 V (extracted core, commit cec3008).
   * - S2
     - 1.25 V at ss and 0 C with 100 uA needs a share of at least 0.27, and 0.6 V with 15 uA
       at ff and 70 C at most 0.21.
     - Blocks a resized CG
     - None with a fixed share. A reference that runs early is needed.
     - startup_rail_max, pending.
   * - S3
     - The plan's held rails came from a feed stiffer than the rectifier.
     - Risks every row shown with that feed
     - Feed through a source of at most the rectifier's power.
     - Those figures were not used.
   * - S4
     - After reference good CC lifts the gate and the amplifier lowers it with a few
       nanoamps, so the rail creeps at about 0.35 mV/us.
     - Risks PG timing at weak inputs
     - The adaptive tail must also grow below the knee.
     - Open. PG at 26.2 us with MGD at 0.5/4 (by-hand run on the schematic, commit 9f7c800).
       limiter_below_knee, pending.
   * - S5
     - MGD off at ff and 70 C passes 9.5 nA into the gate.
     - Risks limiter_loop
     - A long MGD.
     - MGD 0.5/4, 1.3 nA (by-hand DC run of the device alone). CI 0f0d193: 45.45 deg at fast_hot.
   * - S6
     - The gate has no DC path before reference good.
     - Risk
     - Withdrawn with S1.
     - MGD to ground holds the node.
   * - S7
     - The clamp at a 0 V gate leaks about 0.17 uA at 0.95 V at ff and 70 C.
     - Blocks clamp_at_095 at fast_hot
     - The clamp stays 16/1, which limiter_step at slow_cold needs (a stacked clamp was
       weaker). The bench reads resolved stages, and the bias mirror is cut to about I_ref/6.
     - clamp_iv over 20 samples. CI 0f0d193: at most 0.24496 uA (met), about 0.14 uA of it
       the clamp's leakage (by-hand split on the schematic).
   * - S8
     - A bench that starts the reference during its run reads the clamp while the gate
       decays.
     - Risks housekeeping
     - idle starts from a settled operating point with reference good high.
     - idle averages 20 to 40 us and prints GOOD. CI 0f0d193: 0.239 uA at tt.
   * - S9
     - The core has no reference-good port, so a core-alone bench leaves the gate undefined.
     - Risks the core's rows
     - None needed. EN is tied to the rail in the core_clamp bench.
     - signoff/core.toml (LVS, core_clamp_130), SIGNOFF PASS in CI 0f0d193.

Cases found harmless: a hand-over above the knee (a power-limited feed cannot reach it), cmim
corners and extraction parasitics on the divider, MGD's charge injection, the ramp rows (driven
by a stiff source) and the static current of MGD and its inverter.


Review of the clamp-gate hold released by PG
--------------------------------------------

To cure the creep of S4, MGD's inverter took PG instead of reference good, so that the gate
stays at 0 V until the rail passes the rising threshold. The review used small decks of the
clamp, MGD and the inverter with a stand-in amplifier and a -10 dBm feed of 2.3 V through
33 kohm, and the rails of H1 to H3 are its estimates, not runs of the circuit. The change was
not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A rail at 0.80 V with the reference running rises at about 0.4 V/us at -10 dBm into
       100 pF and passes 1.3 V before PG, reaching 1.38 to 2.00 V against 1.12 to 1.18 V.
     - Breaks the 1.3 V budget of the step and start-up rows
     - Keep the release at reference good, and cure the creep with a pull-down that grows
       below the knee and leaves fast rises to CC.
     - Not built. limiter_step starts at 1.0 V with PG high.
   * - H2
     - A cold start above 2 V holds the gate for the PG delay as well, 5 to 6 us more.
     - Harmless for the change
     - None
     - startup (startup_rail_max open).
   * - H3
     - A low glitch on PG while clamping discharges the gate at about 3 V/us, 1.32 to
       1.48 V at 100 pF for 200 ns.
     - Risk
     - A slow inverter, so that MGD acts only on PG low for about 1 us.
     - Not built.
   * - H4
     - PG falls on a load step. From 100 kohm to 1 Mohm it does not fall at -10 dBm.
     - Harmless
     - None
     - Not built.
   * - H5
     - The loop and limiter_step run with PG high, and the inverter adds 4 fF to PG.
     - Harmless
     - None
     - signoff/core.toml passed on the changed core, which was not committed.
   * - H6
     - Idle at 1.0 V has PG high, so MGD is off as before.
     - Harmless
     - None
     - Not run.
   * - H7
     - PG is the chip's pin, so a short on it would disable the limiter.
     - Risk
     - Drive MGD from inside pgood, with the pin buffered apart.
     - Not built.
   * - H8
     - Above PG the creep remains, because a rise from 0.93 V lifts the gate about 0.17 V.
     - Risk for the charge-up record
     - The pull-down of H1.
     - PG at 10.5 us and 1.099 V at 20 us on the changed extracted core, against 12.2 us and
       0.875 V on that of commit 6524a8d (by-hand runs).

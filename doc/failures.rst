Design failures
===============

Each entry is a failure met while the front end was brought up, with its cause and the fix.
Figures are from ``signoff sim`` runs of the named bench on the schematic.

Steady-state search overshoots on the clamp
-------------------------------------------

rf_steady at -16 dBm into 100 kohm at tt ran out of its twelve runs. Broyden's method took the
pre-charge from 1.15 V to 1.30 V, where the limiter sinks 165 uA, and then crept back by a few
millivolts a run. The clamp makes the storage capacitor's current exponential in the rail, so
a linear model of it is wrong on one side of the root. The pre-charge is now a bracketed root
search (regula falsi with an Illinois-style margin) and the amplitude follows a square law on
delivered power. The same case converges in four runs.

Stage latches at their symmetric point
--------------------------------------

With no RF each rectifier stage is a cross-coupled latch. A DC solution, or a transient from
zero, sits on its symmetric point, where the rectifier draws about 0.5 uA at fast_hot instead of
the 15 to 30 nA of the resolved state, and where its incremental conductance is negative. This
made idle overstate the rail current and stalled the operating points of the loop and trim
benches. An earlier version of this note said that any imbalance resolves the latch within about
0.1 us, which no run had shown. latch_resolve now measures it on the core with RF at ground and
the rail held at 1.0 V, from a 1 fC kick to stage 1: 0.20 us from 10 mV to 100 mV of imbalance
at fast_hot (``signoff sim signoff/harvest.toml latch_resolve --corner fast_hot``, commit
dcd04dc), and 2.2 us to settle. At tt the same step took 5.1 us (commit d53d3e3), and at
slow_cold, where the symmetric point draws about 2 nA, the kick does not reach 10 mV within 20
us. Benches with no RF now start the stages on their resolved side (``.nodeset`` for DC, a 10 mV
``.ic`` step a stage for transients from zero). The nodesets do not hold through a DC sweep,
though; see the next note.

Clamp current read on the symmetric latch state
-----------------------------------------------

clamp_iv read the core's current at 0.95 V from its DC sweep, and at ff and 70 C found up to
0.741 uA over 20 samples (fresh-clone CI run of commit 0255a99), which pending then put down
mostly to the rectifier's reverse current. Probing the stage nodes showed every stage on its
symmetric point from the first point of the rail sweep on (a and b of each stage equal within
0.1 mV, fast_hot, extracted core, by-hand runs of clamp_iv's deck), with the deck's nodesets and
with nodesets scaled to that point's 1.4 V rail alike; why ngspice leaves them there after the
code search's sweeps was not found. A 1 nA current from one side of each stage to the other did
not move it off, because the symmetric point's conductance is negative. In a transient that
starts each stage from ``.ic`` on its resolved side, the rectifier at 0.95 V and fast_hot draws
14 nA, the limiter 287 nA (144 nA of it the clamp's leakage, 68 nA the bias mirror), and bias
and pgood 293 nA (schematic, by-hand split with one supply a block). clamp_iv now takes its
0.95 V figure from such a transient, 3 us held at 0.95 V at each temperature, which also checks
that GOOD is high; its sweeps still give the code, the knee and the current at 1.3 V. The
nominal fast_hot figure fell from 0.721 to 0.295 uA, with no change to the circuit. idle held
the core inside the top subcircuit, whose inner nets signoff does not rename for the extracted
core, so its nodesets were ignored with a warning; its 40 us transient resolved the stages all
the same (0.6197 uA at fast_hot either way), and it now places the blocks at its own level.

Limiter bias mirror on the whole reference current
--------------------------------------------------

MNL sank a full copy of I_ref from the limiter's 32-finger MPB diode, which fed a tail of
I_ref/16, so 68 nA of the 0.95 V budget at fast_hot went into biasing a 4 nA tail. With MNL at
one MN1 unit (I_ref/4) and MPB at 8 fingers, clamp_iv at fast_hot over 20 samples peaked at
0.2508 uA, one value of 40 over 0.25 uA, and idle gave 0.568 uA. MNL is now that unit at twice
its length, which sinks I_ref/5.3 to I_ref/7 over the corners, and MPB has 4 fingers; then
clamp_iv peaked at 0.2450 uA (fast_hot sample 17), idle gave 0.562 uA at fast_hot and
0.482 uA at ff with wcs passives and 70 C (against 0.516 uA), the loop kept 45.45 deg at
fast_hot (45.49 before) and limiter_step at slow_cold peaked at 1.2777 V (1.2746 V before),
all on the extracted core (``signoff sim`` of each bench, by-hand runs before commit). The
housekeeping budget of 450 nA at fast_hot is still missed: at 1.0 V the clamp leaks 161 nA,
and bias and pgood take 297 nA (schematic split as above). The fresh-clone CI run of commit
88f516b then found two things that those runs had not covered. The -19 dBm searches from
pre-charges of 0.80 V and 1.10 V at tt stopped 15.755 mV apart, against 1.339 mV before, on a
rail at the knee; that row stands in signoff/pending. And ramp_slow at fast_hot passed its
15-minute time-out: from 10 ms on ngspice takes steps of about 0.25 us as the rail nears the
knee (no oscillation in the saved waveform), and the run took about 24 minutes alone; the same
run on the former circuit had not finished after 8 minutes either. It is now given an hour.

Stacked clamp against its leakage
---------------------------------

Two series NMOS of 32/1 each in place of the 16/1 clamp cut its leakage at fast_hot, 0.95 V and
a 5 mV gate from 142 nA to 94 nA only, because at L = 1 um the stack effect is small, and at
slow_cold with 0.3 V on the gate they passed 5.1 uA against 8.2 uA, four times the gate area for
a weaker clamp (by-hand DC runs of the devices alone). Not taken.

Looser tolerance for the RF transients
--------------------------------------

With reltol at 1e-3 instead of 1e-4, the first microsecond of the cold start at tt took 483 s
instead of 915 s (19242 against 36055 time points), but the rail stood 11 % lower at 0.4 us
(0.152 V against 0.170 V) and 0.019 V lower at 1 us, so the rectified current moved by about a
tenth (by-hand runs of startup's deck on the extracted core, both beside a CI run). The
tolerance stays at 1e-4.

Loop bench operating point
--------------------------

The loop bench fed the rail through 30 kohm from a source that a loop of ``op`` runs adjusted.
Newton started from zero with the clamp's exponential I-V and the same feed gave rails of
1.02 V, 1.26 V and 1.39 V at slow_cold, with different loop gains. The rail is now first held
through a milliohm and swept, as clamp_iv does, to find where the blocks sink the feed, and the
30 kohm feed is put back only for the final operating point.

Trim sweeps fall back to a pseudo-transient operating point
-----------------------------------------------------------

About one sample in twenty needs ngspice's pseudo-transient operating point at the start of one
or two of its fifty sweeps. That fallback can leave a latch in an arbitrary state, so a sweep
must now start with PG on the side opposite to its edge and end past it, or the sample fails.
pg_trim prints the count as op_fallbacks.

Sweep span measured on the rail
-------------------------------

The first pg_trim check of the sweep's span read the rail, which lags the swept supply by the
drop in the 10 ohm supply resistor. At 1.25 V the clamp draws about 1 mA, so the rail ended 10 mV
short and every sample failed. The span is now read from the swept supply, and the resistor is
1 ohm.

Limiter with the reference's own mirror
---------------------------------------

With an ideal ILIM sink the stack limiter carried 127 uA at 1.3 V at the ss MOS, bcs resistor
crossing. With the reference's uncascoded NMOS mirror the ILIM node sat at 0.12 to 0.30 V at
the clamp's onset and the mirror's current grew with its drain voltage, so the crossing fell to
11 uA. A knee made of device thresholds cannot sit between 0.95 V and 1.3 V over the
specification's ranges, so the limiter was replaced by a shunt regulator referred to the
trimmed V_T (second review, D1). Its clamp_iv over 20 samples at 0 and 70 C gave 467 to
1415 uA at 1.3 V and knees of 1.130 to 1.226 V at every corner and crossing (schematic,
commit c2f7d9e).

PG at a rail of tens of millivolts
----------------------------------

The first ramp_slow run at tt reported PG asserted at a 50 mV rail. On the 10 ms ramp the
rail spends 0.8 ms below 0.1 V, where PG sits at half to two thirds of the rail between the
output PMOS's leakage and the weak pull-down. No gate on this kit reads a level from a rail
that low, so the ramp measure now counts PG as asserted only with the rail above 0.3 V. From
there up the same run holds PG at 0 V until 0.92 V.

Steady-state search at -22 dBm
------------------------------

The stretch row at -22 dBm into 1 Mohm printed no figure at tt and slow_cold. With the rail
clamped near 1.19 V, delivered power grew about as the fourth power of the source, so the
square-law amplitude update rang about the target while the capacitor current followed it, and
twenty runs were not enough. A run at half the target power had also bounded the pre-charge
bracket from above, although it was run at another source level. The amplitude step now
follows the power law measured between the last two runs, and the bracket takes only runs near
the target power (commit d53d3e3). The held-out case in tests/test_steady.py passes and is no
longer a listed miss.

Rail overshoot while charging 100 pF
------------------------------------

whole ended its 6 us with the rail at 1.36 V at tt, 1.32 V at slow_cold and 1.30 V at fast_hot
(the fresh-clone CI run of commit d91355e), although the stack limiter sank 455 uA at 1.3 V in
DC at tt. From the pre-charge the rail rose about 0.1 V/us into 100 pF, faster than the
limiter's gate could follow on its 30 nA stack current. The shunt regulator's first sizes still
let limiter_step peak at 1.52 V (100 pF), 1.52 V (1 nF) and 1.37 V (10 nF) at tt. The clamp is
now 16/1 in four fingers with a 3.75 pF cmim from the rail to its gate, over twenty gate
capacitances, so that a fast rise reaches the gate almost one to one and the clamp alone holds
the step. limiter_step then peaked at 1.217 V at tt, 1.272 V at slow_cold and 1.239 V at
fast_hot, and whole at tt at 1.098 V (schematic, commit c2f7d9e). The wider clamp leaks about
0.12 uA more at ff and 70 C, which clamp_at_095 and housekeeping_corners show.

Loop operating point with the reference stopped
-----------------------------------------------

A cold operating point of the loop bench at a high feed sometimes landed with the reference
stopped, and at ff with wcs passives at 70 C on the rectifier's symmetric latch state. The loop
bench now sweeps the feed up from a 1.0 V rail, seeds each AC run with the swept state at the
clamp current it wants, and fails if the solved clamp current leaves that state by more than
25 %.

Reference mirror enlarged for mismatch
--------------------------------------

A larger PMOS mirror in the reference halved the threshold mismatch at tt (29.5 mV to 15.3 mV
sigma at the rail over 20 samples), but it slowed the reference's start. In the 10 us ramp at
slow_cold I_ref fell from 9 nA to 1.3 nA after the start-up branch let go and reached only
10.9 nA 20 us after the ramp, with PG already high. The larger comparator alone stopped the
same ramp on a time step too small. Both went back to their former sizes, and the trim codes
were centred instead by raising R_T from 7.55 to 7.70 Mohm (commit dd79135).

Reference-good before V_T had settled
-------------------------------------

Reference-good taken from a mirror of the threshold diode's current against I_ref rose at tt
with V_T at 0.217 V of its 0.359 V and the rail at 0.656 V (ramp, commit f083347), because I_ref
itself was still climbing with the rail, so any ratio of the two was met early. MG now has its
gate on a tap 40 % up R_T and is compared against I_ref/4, so that it turns on at a fixed
fraction of the final I_ref. ramp then gave reference-good at a rail of 1.108 V at tt, 1.185 V at
slow_cold and 0.756 V at fast_hot (schematic bias and pgood, commit dd79135).

Nets of the extracted core named as in the schematic
----------------------------------------------------

With the core's layout key set, the trim search and rf_steady named the stage nets as
``xh.xcore.xrect.v1``, but an extracted core is one flat subcircuit whose nets are
``xh.xcore.xrect_v1``. ngspice only warned that the nodesets and initial conditions were on
nets that do not exist, and went on from the symmetric latch state. The decks that Python
writes now take the extraction's names when the netlist is flat, and that warning voids a run
(commit 0fd9b7e). The same runs showed that ngspice's default solver took 0.3 s a DC point on
the extracted core (2,000 capacitors and 208 rhigh stripes) against 12 ms with KLU, which every
configuration now selects.

L-match solved on the schematic
-------------------------------

The L-match was solved on the schematic's pins, 7.68 kohm in parallel with 0.123 pF at tt and
-16 dBm. The extracted core adds 66 fF of wiring across the pins (8.03 kohm in parallel with
0.189 pF), and the same match then passed only 49.7 % of the available power out of the port
and delivered 27.6 % at the pins (rf_steady at tt, -16 dBm into 100 kohm, commit 0fd9b7e). The
match is now solved on the extracted core.

Cold start held at 0.35 V by CC
-------------------------------

With CC at over twenty clamp-gate capacitances, the clamp gate followed the rail one to one
while the amplifier was still off, so a cold start at -10 dBm stopped at a 0.35 V rail with
34 uA in the clamp, and the reference never started (startup at tt on the schematic, commit
c2f7d9e: 0.36 V after 20 us). A PMOS that lifted N1 to turn MN2 on could not do so at that rail,
where MN1's diode held N1 at 0.12 V. An inverter on EN now drives MGD, an NMOS from the gate to
VSS whose gate is the rail itself until reference good; 1.5 us into the same start the gate
sits at 9 mV and the rail passes 0.46 V (commit 30958f1). With the gate held low, nothing
bounds the rail until reference good, and the same run on the schematic reached 1.63 V at
6 us with reference-good still low. This is open, and startup_rail_max stands in
signoff/pending.

Power-good divider behind a rising rail
---------------------------------------

whole at slow_cold ended its 6 us with PG low. With the rail forced from 0.85 V to 1.15 V at
80 mV/us and no RF, the 30 Mohm rhigh divider's own capacitance held its taps about 3 us behind
the rail: the selected tap was 17 % below its ratio at the end of the ramp, and PG rose 1.6 us
after the rail had stopped. V_T also rose 39 mV on the ramp, about 18 mV of it through the
limiter pair's gates and most of the rest from I_ref following the rail. CSU, a 0.66 pF cmim
from the rail to the top of the divider, keeps the tap within 2.2 % of its ratio on the same
ramp, and PG rose at 1.077 V (schematic, commit 306cedc). It is sized a little under exact
tracking, because at 0.8 pF the tap ran ahead of its ratio and could trip early.

Trim search at the passive crossings
------------------------------------

At ss with bcs passives the end codes trip outside the 0.55 to 1.25 V sweep, and the code
search that rf_steady, loop, startup, whole and limiter_step share raised on them, while pg_trim
passed them over. It now passes them over too (commit 1270858).

Steady-state bracket inside the simulator's noise
-------------------------------------------------

At ss with bcs passives at 70 C and -10 dBm the clamp held the rail within 10 uV while the
capacitor current flipped between -65 and +47 nA from run to run, so no two runs gave a slope
and rf_steady ended after 20 runs with the rail error unknown. Two near runs of opposite sign
now bound the rail error by their distance; the same case then settled at 1.2253 V in 8 runs
(extracted core, commit 56f88d5).

Loop margin on the extracted core
---------------------------------

The loop with 10 nF and 5 uA in the clamp crossed at 2.8 kHz with 47.0 deg at fast_hot on the
schematic and 45.0 deg on the extracted core. There the crossing is set by the clamp's gm over
C_store and the phase by the zero that CC makes with the amplifier, so a smaller tail (a 3/4
ILIM copy) moved it by only 0.4 deg, while CC at 55 um gave 48.9 deg and at 60 um 52.1 deg on
the schematic and 51.5 deg on the extraction (commit 8bf7a24).

MGD's leakage against the loop margin
-------------------------------------

MGD, the clamp-gate pull-down that the cold start needs, leaks at ff and 70 C into the
amplifier's output, which carries a few nanoamps. At 2/0.5 the limiter then regulated 40 mV
higher at fast_hot (a 1.240 V rail at 5 uA against 1.199 V), and the loop with 10 nF at 5 uA
fell from 51.5 deg to 32.6 deg at fast_hot, 33.7 deg at ff with wcs passives at 70 C and
43.4 deg at tt and 70 C (fresh-clone CI run of commit b9748c1). Off at ff and 70 C with 0.2 V
across it, MGD passes 7.0 nA at 2/0.5, 1.3 nA at 0.5/4 and 0.86 nA at 0.5/8 (by-hand DC runs of
the device alone). MGD is now 0.5/4. On the extracted core the loop then gave 45.5 deg at
fast_hot, 50.8 deg at ff with wcs passives at 70 C and 63.0 deg at tt and 70 C, and at least
72.7 deg everywhere else (``signoff sim ... loop`` at each corner and crossing, commit 9f7c800).
0.5/8 gave only 47.4 deg at fast_hot, because about 0.7 nA of the leakage does not scale with
the length, and in a fast start it let the gate reach 0.39 to 0.45 V at a 0.5 V rail. With no
channel path at all (MGD's source on a floating cap, below) the margin at fast_hot was
53.2 deg.

Capacitive divider on the clamp gate
------------------------------------

To bound the rail before reference good, MGD was made to join an 8.4 pF cmim (CG) to the clamp
gate instead of grounding it, so that CC and CG held the gate at about 0.38 of the rail and the
clamp itself limited a fast start. Fed from a stiff source the rail was held at 0.99 to 1.19 V
over the corners and crossings, but on the extracted core the cold start at tt and -10 dBm held
it at 0.866 V, with PG at 10.4 us and the rail still at 0.866 V 3 us later (startup at tt,
commit cec3008). A divider sets the gate at one share of the rail whatever the current, so a
weak input is held lower: fed 5 uA at ff and 70 C the rail stopped at 0.47 V and the reference
did not start within 40 us (schematic, by-hand run), which would lock the front end up at
-19 dBm. A ratio that keeps 1.3 V at ss and 0 C also holds 15 uA below 0.6 V at ff and 70 C,
so no size of CG serves both ends. The change was withdrawn (commit 95ef2a8).

Rail held below the knee after reference good
---------------------------------------------

After reference good, a rise of the rail lifts the clamp gate through CC almost one to one,
and below the knee the amplifier lowers the gate with only a few nanoamps against 5.4 pF, so
the rail climbs to the knee at about 0.3 mV/us. Fed 1.45 V through 70 kohm into 100 pF at ff
and 70 C, PG rose at 9.1 us with MGD at 2/0.5 and at 26.2 us with MGD at 0.5/4, and the rail
sat at 0.99 V and 0.88 V after 30 us (schematic, by-hand runs). The adaptive tail grows only
with a rail above the knee. A matching path that grows the tail with a rail below it is the
planned fix, and until then the cold start takes the rail to the knee in hundreds of
microseconds.

The first attempt held the clamp gate until PG instead of until reference good: MGD's inverter took
PG, so the gate stayed at 0 V until the rail had passed the rising threshold. Fed 1.45 V
through 70 kohm into 100 pF at ff and 70 C on the extracted core, PG rose at 10.5 us instead of
12.2 us and the rail was at 1.099 V at 20 us instead of 0.875 V (by-hand runs of the extracted core of
commit 6524a8d and of the changed core, code 8). Above PG the same creep remained, at about 0.7 mV/us
from 1.10 V, because the rise from the threshold lifts the gate by about 0.17 V, where the
clamp at ff and 70 C already takes microamps. The change passed LVS, DRC and the core's row,
but the review of it (doc/design_review.rst) found that it puts the clamp's fast path behind
the comparator's delay: a rail rising at 0.4 V/us through the threshold at -10 dBm into 100 pF
would pass 1.3 V before PG rises, where the gate held from reference good rides up through CC
from a lower rail. It was not kept.

The second and third attempts were by-hand runs on the schematic of commit 81af232, the
limiter's subcircuit edited in a copy of the cells. The creep deck fed 1.45 V through 70 kohm
into 100 pF from an empty rail at ff and 70 C, code 8; the step deck held the limiter_step
feed at 1.0 V for 60 us from an empty rail and then stepped it, with 100 pF, at the search's
code of each corner (6 at slow_cold, 8 here at fast_hot for both circuits). Without either
change the creep deck gave PG at 12.29 us and the rail at 0.871, 0.903 and 0.934 V at 20, 40
and 60 us, and the step deck peaked at 1.208 V at slow_cold and 1.126 V at fast_hot.

The second attempt added a comparator on the pair's tail: a VP-side branch of 0.5/4 against
a VT-side branch of 0.5/4 whose mirror sinks twice its current, so that its output goes high
only with the tap about 25 mV below V_T, and that output switched an NMOS from the clamp gate
to ground in series with a mirror of eight times the pair's VP-side current. Nothing flows
with the gate at 0 V, so the idle current stays as it was. The creep deck gave PG at 11.82 us
and the rail at 0.935, 1.074 and 1.124 V, but the step deck ran to 1.790 V at fast_hot and
settled at 1.546 V. After the step the gate stayed at 0.29 V, lifted through CC, while the
rail stood below the knee: the limit followed the pair's own current, and with the pair
starved (N1 at 60 mV) the switch could not lower the gate.

The third attempt gave the switch a limit from ILIM instead (ILIM/4 into a diode, mirrored
128 times) and added the other side of a window: a VT-side branch of 0.5/4 against twice a
mirror of the VP-side current, whose output switched a PMOS source of 20 times ILIM into the
gate, with the tap about 25 mV above V_T. The creep deck gave PG at 11.41 us and the
rail at 1.039, 1.179 and 1.191 V, and the step deck peaked at 1.247 V at fast_hot, but at
slow_cold it peaked at 1.331 V, over the 1.3 V of limiter_step_peak (1.208 V without the
change). There the sink was still on while the 100 pF rail rose through the window, and the
source's comparator stayed low with the rail 0.3 V above the knee, because its branch took
0.5 of the pair's 9.5 units of a tail of a few nanoamps. It was not kept.

The three attempts show the cause: the CC path that holds limiter_step under 1.3 V at
slow_cold is the one that lifts the gate below the knee, and the amplifier moves the gate
with about half a tail of a few nanoamps in either direction. A fix needs an output stage
that drives the gate with tens of nanoamps both ways at slow_cold, released within a
fraction of a microsecond of the knee, and draws nothing with the gate at 0 V; it is not
built, and the row stays in signoff/pending.

Clamp gate lifted slowly after a late reference good
----------------------------------------------------

At slow_cold the reference starts late, so the rail can be above the knee when reference good
releases the clamp gate, and then only the amplifier can lift the gate. Fed 1.45 V through
70 kohm into 100 pF on the extracted core of commit 6524a8d at slow_cold, reference good rose
at 22.0 us with the rail at 1.286 V, and the rail then rose to 1.384 V at 30 us and still stood at 1.427 V at
60 us. On the schematic the gate rose from 0.11 V at 30 us to 0.18 V at 100 us, and the clamp
took 18 nA at 30 us and 0.2 uA at 100 us, against the 3.6 uA that the feed puts in at the knee.
The pair's error at the tap was about 40 mV, yet the amplifier drove the gate with about 1.2 nA,
because the adaptive tail fired in bursts about 8 us apart (Y rose until MN4 conducted, the
tail grew to 6 to 30 nA, and both collapsed within a microsecond) instead of staying grown.
With the load mirror MN1 to MN3 cut to units of 1/8, so that N1 follows the tail faster, the
tail stayed at 20 to 27 nA, but the gate still rose only 0.03 V in 20 us, because MN2 then sank
nearly all that M2 gave (schematic, by-hand run; not kept). The
cold start's end rail of 2.365 V at slow_cold, 1 us after PG (fresh-clone CI run of commit
6524a8d), is the same fault seen from RF. It is open under startup_rail_max.

Steady-state search started above the rail's rest point
-------------------------------------------------------

With the first pre-charge at 1.22 V, the -22 dBm search at fast_hot began above the rail's rest
point, so the rail fed power back into the source and the first run delivered -0.84 uW, which
the search treated as a failure (fresh-clone CI run of commit 96efedc). Until a run delivers
power, each run now starts 0.15 V lower. The same case then ran 20 runs at the rail's knee and
stopped with a 2.3 mV rail error: a run 5.7 % short of the target power bounded the bracket
within 5 uV of the last pre-charge, and the search reran that pre-charge. A bracket that a
loosely matched run pins onto the last pre-charge now gives way to a step from the load's
conductance (commit 9f7c800).

At tt the first run at 1.22 V delivered 4 % of the target while the clamp pulled the rail
down at 156 uA, and the power law taken from it sent the source five times too high, until a
run delivered negative power (fresh-clone CI run of commit 0255a99). A first run that delivers
under a tenth of the target while the rail falls faster than twice the load current now also
starts the next run 0.15 V lower, and tt settled at 1.2047 V in 15 runs (by-hand run of
commit 952a3b6, whose path at tt the rule of commit 4ed45f4 keeps). The
first form of this test, with any falling rail, also fired at slow_cold, where the first
source level was too weak to conduct and the rail only drained through the load, and walked
the pre-charge down to 0.17 V (commit 952a3b6, by-hand run).

Rail conductance read from a fallen rail
----------------------------------------

At tt, -19 dBm into 1 Mohm, the searches from pre-charges of 0.80 V and 1.10 V stopped
15.755 mV apart (fresh-clone CI run of commit 6524a8d). The search's log showed why: the run
from 0.80 V settled on a run at a 1.1872 V rail whose capacitor still charged at 6.2 uA,
because its nearest run, pre-charged at 1.2163 V above the knee, fell to 1.1888 V within its
window while the clamp, its gate still set by the pre-charge, sank 117 uA. The search took
the rail's conductance as the chord of capacitor current against the window's mean rail, so
that pair read 77 mS and an implied rail error of 0.08 mV. The same estimator printed a PCE
of -68 % at slow_cold, -19 dBm into 1 Mohm, because it counted the capacitor's power as
output, and a discharging capacitor on a clamped rail feeds the clamp, not the load.

The chord is now taken against the pre-charge, which is the state that set each run's
current, and PCE is the load's power scaled from the window's rail to the rest rail that the
search infers (the pre-charge plus the implied error), over the delivered power. On the
search's own test with a slowly decaying clamp gate (tests/test_steady.py), the old chord
settled 33 mV from the rest point with the capacitor at -243 uA and the new one within
0.3 mV. The by-hand rf_precharge run at tt on the extracted core of commit 81af232 with the
new search gave 1.2030 V and 1.2046 V, 1.602 mV apart, and rf_steady at slow_cold gave a PCE
of 57.8 % at -16 dBm into 100 kohm and 11.6 % at -19 dBm into 1 Mohm, where the rail sits at
the knee and the clamp takes most of the power.

Model fit started from the powers grouped by their median
---------------------------------------------------------

The first model bench runs at tt, slow_cold and fast_hot (by-hand signoff sim of the model
bench) stopped at the fit: its start took a straight line I(V) through the points below and
above the median delivered power, and with three source levels the lower group joined the
-22 dBm runs with some -16 dBm runs, whose currents differ tenfold, so the line rose with
the rail and the fit refused it. The start now writes the rail current as
I = a0 x^alpha - b0 x^beta V, which is linear in a0 and b0 for given exponents, and takes
the best of a grid over the two exponents, with no grouping. On the tt records of that run
the fit then gave the rectifier's current within 0.7 % at -16 and -10 dBm but 7 to 31 % off
at -22 dBm, where it is under 2 uA, and the pins' resistance within 9 % (by-hand fit of the bench's records). The
rectifier between 0.5 and 1.1 V is close to a current source, so its open-circuit voltage
and output resistance are poorly set apart (11.96 V and 1.9 Mohm at 10 uW at slow_cold):
the model holds the current over the rails it was fitted on, not an open-circuit voltage to
quote.

make on a fresh clone without the drawn core
--------------------------------------------

Since the core is simulated from its extraction, ``make`` on a fresh clone built only the
netlists and then stopped in signoff sim with "there is no file
build/extracted/core_sim.spice" (seen in a by-hand signoff sim of the model bench in a
folder with no extraction), and where it ran it printed signoff's judgement of rows set at
other conditions. ``make`` now builds the netlists, the drawn core and the model first and
prints only its run's own figures (by-hand ``make`` of commit 0f0d193: PCE 57.845 % and a
1.2031 V rail at tt, -16 dBm into 100 kohm).

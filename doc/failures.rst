Design failures
===============

The front end is a three-stage CCDD rectifier and a shunt limiter (the drawn core) with a
beta-multiplier reference and a trimmed power-good comparator (bias and pgood). We keep here
every failure met while it was brought up: what was seen, the cause, the fix and the run that
shows it.

Which netlist ran depends on the commit, and each entry says which:

- Before commit 5874f31, and on the branch commits 90e2efa, 0b574e6 and c2f7d9e, the
  configuration had no layout key on the core, so every bench ran the core's schematic.
- From commit 5874f31 the core runs from Magic's extraction (capacitance only), and from commit
  2a1fa7d from that extraction with its parallel fingers merged.
- Bias and pgood are schematics throughout.

Where the netlist or the commit of a run was not recorded, the entry says so.


Steady-state search
-------------------

Broyden step overshoots on the clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rf_steady at tt, -16 dBm into 100 kohm ran out of its twelve runs. Broyden's method took the
pre-charge from 1.15 V to 1.30 V (165 uA in the limiter) and then crept back a few millivolts a
run, because the clamp makes the capacitor current exponential in the rail. The pre-charge is
now a bracketed root search, regula falsi with an Illinois-style margin (commit f0df427), and
the same case converged in four runs. Schematic with the stack limiter, runs before commit
dff1f3e whose own commit is not recorded.

Capacitor-current test on a clamped rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first search asked for the capacitor's mean current within 1 % of the load current. A
clamped rail carries tens of microamps into tens of millisiemens, so 1 % of a 1 Mohm load's
current lies below ngspice's current tolerance and the test cannot close. Case T4 of the design
review found this from the plan, and no run of the old test on a clamped rail is recorded. Since
commit d53d3e3 the rail is judged by the error that the residual current implies, within 1 mV,
and the fresh-clone CI run of commit 0f0d193 gave at most 0.893 mV (extracted core).

Amplitude step rings at -22 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The -22 dBm stretch row printed no figure at tt and slow_cold (fresh-clone CI runs of commits
c72b4cf and d91355e, schematic). With the rail clamped near 1.19 V (tt, runs before commit
c4490e4), delivered power grew about as the fourth power of the source, so the square-law
amplitude step rang, and a run at half the target power had bounded the bracket. Since commit
d53d3e3 the amplitude follows the power law measured between the last two runs, and only runs
near the target power bound the bracket. The fresh-clone CI run of commit 0f0d193 gave at least
1.2021 V at every corner (extracted core).

Bracket inside the simulator's noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss with bcs passives, 70 C and -10 dBm the clamp held the rail within 10 uV while the
capacitor current flipped between -65 and +47 nA from run to run. No two runs gave a slope, so
rf_steady ended after 20 runs with the rail error unknown. Two near runs of opposite sign now
bound the rail error by their distance, and the case settled at 1.2253 V in 8 runs (extracted
core, commit 56f88d5).

Chord across the clamp's exponential
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A chord of capacitor current across the clamp's exponential reads the rail's conductance too
high below the knee and too low above it, and the implied rail error is off by the same factor.
Since commit d53d3e3 a chord is taken only to a pre-charge within 20 mV (span_v). No run that
showed a wide chord failing is recorded.

Steady-state search started above the rail's rest point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pre-charged at 1.22 V, the -22 dBm search at fast_hot fed power back into the source and its
first run delivered -0.84 uW (fresh-clone CI run of commit 96efedc, extracted core). Until a run
delivers power, each now starts 0.15 V lower (commit bec1b3f). At tt the first run delivered 4 %
of the target with the clamp pulling the rail down at 156 uA, and the power law sent the source
five times too high (fresh-clone CI run of commit 0255a99). Such a run now backs off as well, if
the rail falls faster than twice the load current, and tt settled at 1.2047 V in 15 runs
(by-hand run of commit 952a3b6). Without the load-current condition a weak first source at
slow_cold walked the pre-charge down to 0.17 V (same commit, by-hand), so commit 4ed45f4 added
it.

Bracket pinned by a loosely matched run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the back-off the fast_hot search at -22 dBm stopped after 20 runs with a 2.3 mV rail
error, because a run 5.7 % short of the target power bounded the bracket within 5 uV of the last
pre-charge, which the search then reran (extracted core, between commits bec1b3f and 9f7c800,
run not otherwise recorded). Such a bracket now gives way to a step from the load's conductance,
and fast_hot settled at 1.2024 V (extracted core, commit 9f7c800).

Rail conductance read from a fallen rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, -19 dBm into 1 Mohm the searches from 0.80 V and 1.10 V stopped 15.755 mV apart
(fresh-clone CI runs of commits 88f516b and 6524a8d, extracted core). The run from 0.80 V
settled at 1.1872 V with the capacitor still charging at 6.2 uA, paired with a run pre-charged
at 1.2163 V whose rail fell to 1.1888 V while the clamp, its gate set by the pre-charge, sank
117 uA. Against the window's mean rail that chord read 77 mS. The chord is now taken against the
pre-charge, which set each run's current (commit 9137faf). A by-hand rf_precharge run with it on
the extracted core of commit 81af232 gave 1.602 mV, as did the fresh-clone CI run of commit
0f0d193.

PCE counted the capacitor's power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rf_steady printed a PCE of -68 % at slow_cold, -19 dBm into 1 Mohm, rail 1.206 V (fresh-clone CI
run of commit 6524a8d, extracted core). It counted the capacitor's power as output, but on a
clamped rail a discharging capacitor feeds the clamp, not the load. The point had settled at a
0.7 mV implied rail error with the capacitor discharging at 8 uA (figures recorded with the fix
in commit 9137faf). PCE is now the load's power scaled to the rest rail that the search infers,
over the delivered power (commit 9137faf). By-hand rf_steady runs with it at slow_cold on the
extracted core of commit 81af232 gave 57.8 % at -16 dBm into 100 kohm and 11.6 % at -19 dBm into
1 Mohm.


Gear damped the L-match
~~~~~~~~~~~~~~~~~~~~~~~

One rf_steady deck at a fixed source level and pre-charge, the settled point of -16 dBm into 100
kohm, read the pins' power 2.96 % low with gear at 40 points a cycle against trap at 160
points, and PCE 1.70 points high. At -10 dBm into 1 Mohm it read the power 2.07 % low. Gear
damps the L-match's resonance. Trap at 40 points over 200 cycles, the last 50 averaged, came
within 0.10 % and 0.34 % of the power, 0.06 and 0.004 points of PCE and 0.012 and 0.003 mV of
rail, in 27 s and 25 s a run against 46 s and 54 s (harvest/convergence.py at tt on the
extracted core, commit d869376). A second run at the same points put 120 cycles with the last
40 averaged within 0.04 points of PCE and 0.07 mV of rail of the reference (harvest/convergence.py
at tt, commit 17961f5). rf_steady and the model's own runs now use trap at 40 points over 120
cycles, and startup and whole use trap at their 20 points a cycle, where it read the power
0.70 % low.

Rail error read on the chord into the clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, -16 dBm into 100 kohm the search settled at a pre-charge of 1.20312 V with an implied
rail error of 0.045 mV, read on the chord to a run at 1.22 V inside the clamp (signoff sim
rf_steady at tt, commit 83b76c6). Near the knee the capacitor current is concave in the
pre-charge, so that chord understates the distance to the rest, and the chord from the
charging run 16.9 mV below put the rest millivolts higher. The rail error now takes the chord
to the nearest charging run below, or the bracket where that is tighter (commit d869376), and
the row settled in 5 runs at 1.20284 V within 0.387 mV (signoff sim rf_steady at tt, same commit).

Search stepped deep into the clamp from below the knee
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, -19 dBm into 1 Mohm the chord between two runs below the knee (0.106 mS) sent the fifth
run from 1.200 V to 1.253 V, where the clamp sank 427 uA with its gate set by the pre-charge
(signoff sim rf_steady at tt, commit d869376). Above 1.19 V the rail now climbs at most 10 mV a
run, and a bracket whose end stays for two runs is bisected (commit 10693c6). The row then
settled in 5 runs at 1.20461 V (signoff sim rf_steady at tt, same commit).


Bracket pinned by a run short of the target power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold, -16 dBm into 100 kohm, the first run delivered 9 % under the target and
discharged at 164 nA at 1.19 V. The target power reverses a current that small, but the run
still bounded the bracket from above, and the next six runs crept towards 1.19 V (signoff sim
rf_steady at slow_cold, commit 17961f5). A loose run now bounds the bracket only where its
capacitor current exceeds the change in delivered power over the rail (commit 425dec9), and the
row settled at 1.2034 V (signoff sim rf_steady at slow_cold, same commit).


Rectifier latches and bench operating points
--------------------------------------------

Stage latches at their symmetric point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no RF each stage is a latch whose symmetric point has a negative conductance and draws
about 0.5 uA at fast_hot against 15 to 30 nA resolved. A DC solution or a transient from zero
sat there, overstating idle and stalling the loop and trim benches (schematic, before commit
dff1f3e). Benches with no RF now start the stages resolved (``.nodeset`` for DC, a 10 mV ``.ic``
step a stage for transients). latch_resolve took 0.20 us from 10 to 100 mV at fast_hot (commit
dcd04dc) and 5.1 us at tt (commit d53d3e3), both schematic, and 0.210 us at fast_hot in the
fresh-clone CI run of commit 0f0d193 (extracted core).

Clamp current read on the symmetric latch state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clamp_iv read 0.95 V from its DC sweep, found up to 0.741 uA at ff and 70 C (fresh-clone CI run
of commit 0255a99, extracted core), and every stage sat on its symmetric point whatever the
nodesets (by-hand runs of its deck at fast_hot). Why ngspice leaves them there after the code
search's sweeps was not found. clamp_iv now reads 0.95 V from a 3 us transient with the stages
started resolved, and the nominal fast_hot figure fell from 0.721 to 0.295 uA with no change to
the circuit (extracted core, commit 88f516b). There the limiter drew 287 nA, 144 nA of it the
clamp's leakage, and bias and pgood 293 nA (by-hand split on the schematic, one supply a block).

idle's nodesets on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

idle placed the core inside the top subcircuit, whose inner nets signoff does not rename for an
extraction, so its nodesets were ignored with a warning. Its 40 us transient resolved the stages
anyway (0.6197 uA at fast_hot either way, extracted core, recorded with commit 88f516b), and
idle now places the blocks at its own level.

Loop bench operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench fed the rail through 30 kohm from a source that ``op`` runs adjusted, and Newton
from zero on the clamp's exponential gave rails of 1.02 V, 1.26 V and 1.39 V at slow_cold from
the same feed (schematic, stack limiter, before commit dff1f3e). The rail is now held through a
milliohm and swept to find where the blocks sink the feed, and the 30 kohm feed returns only for
the final operating point.

Loop operating point with the reference stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cold operating point of the loop bench at a high feed sometimes landed with the reference
stopped, and at ff with wcs passives at 70 C on the symmetric latch state. The bench now sweeps
the feed up from a 1.0 V rail, seeds each AC run with the swept state, and fails when the solved
clamp current leaves it by more than 25 %. The seeding came in with commit c2f7d9e (schematic),
and the runs that showed the fault are not recorded.

Trim sweeps fall back to a pseudo-transient operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

About one pg_trim sample in twenty needed ngspice's pseudo-transient operating point in one or
two of its fifty sweeps, which can leave a latch in any state (schematic, before commit
dff1f3e). A sweep must now start with PG opposite its edge and end past it, or the sample fails,
and pg_trim prints the count as op_fallbacks.

Sweep span measured on the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pg_trim checked its span on the rail, which lags the swept supply by the drop in the 10 ohm
supply resistor. At 1.25 V the clamp draws about 1 mA, so the rail ended 10 mV short and every
sample failed (schematic, stack limiter, before commit dff1f3e). The span is now read from the
supply, and the resistor is 1 ohm.

Trim search at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss with bcs passives the end codes trip outside the 0.55 to 1.25 V sweep. The code search
that rf_steady, loop, startup, whole and limiter_step share raised on them, where pg_trim passed
them over, and it passes them over too since commit 1270858. The run that showed it is not
recorded (the configuration then ran the extracted core).

PG at a rail of tens of millivolts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ramp_slow run at tt reported PG asserted at a 50 mV rail, where PG sits at half to two
thirds of the rail between the output PMOS's leakage and the weak pull-down. No gate on this kit
reads a level from a rail that low, so the measure counts PG only above a 0.3 V rail, and the
same run then held PG at 0 V until 0.92 V (schematic, commit d33038e).

Knee operating point of limiter_step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

limiter_step's knee case solves its operating point with the -19 dBm feed, which at slow_cold is
3.14 V behind 312 kohm. There the direct solution, gmin stepping and source stepping all failed,
and ngspice's pseudo-transient fallback left the rail at 0.80 V with the reference stopped.
Nodesets on the rail, GOOD and PG, or on every node of a point held at 1.2 V, did not help.
Held through 10 ohm, the blocks took 1.5 uA at 1.200 V and 28 uA at 1.210 V, so the solution
lies on a steep exponential behind a weak source. The bench now sweeps the held rail up from
1.10 V in 1 mV steps and seeds the case with every node of the swept point nearest to where the
blocks sink the feed, and the case then started at 1.2060 V with the reference running. At
fast_hot the cold solution had converged, but at 1.2107 V against 1.2117 V seeded, with a 100
pF peak of 1.3793 V against 1.3683 V, so every corner is seeded the same way. All of these were
by-hand runs of harvest/limiter_step.py on the extracted core before commit 909764e.

Feed level from one square-law step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One amplitude step that took the delivered power as the square of the source left limiter_step's
-19 dBm feed 25.4 % high at slow_cold and 10.6 % low at fast_hot, because near the threshold the
power grew as the 4.2 and the 3.3 power of the source. The steps after the first now follow the
power law of the last two pairs until the power at 1.15 V is within 2 %, and one more pair
brought both corners within 1.2 % (by-hand runs on the extracted core before commit 909764e, and
signoff sim limiter_step at both corners, commit 909764e).

Feed source below the rectifier's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic at fast_hot, limiter_step's first -19 dBm source (0.0994 V) delivered
1.126 uW with the rail held at 1.00 V, and at 1.15 V the pins gave power back, so the bench
stopped. The extracted core had taken it. The pins now raise a NoPowerError of their own, on
which the bench raises the source by 3 dB and goes on, and up to six pairs are run, because the
power then grew as about the seventh power of the source. The same run then closed at
12.709 uW after five pairs (signoff sim limiter_step at fast_hot on the schematic, commit
73e5826 with the change).

Time step on the 10 nF limiter step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With steps of up to a two-thousandth of the run, 600 ns, the 10 nF hold case of limiter_step
at tt stopped at 130.5 us on a time step too small at node trim0, after its peak. Steps are now
held to 50 ns, and the same case then ran for 1 ms. At 20 ns the 100 pF peak moved by under
1 uV (by-hand runs on the extracted core before commit 909764e).


Limiter
-------

Limiter with the reference's own mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The V_GS-stack limiter carried 127 uA at 1.3 V at the ss MOS, bcs resistor crossing with an
ideal ILIM sink, and 11 uA with the reference's uncascoded mirror, whose current grew with its
drain at 0.12 to 0.30 V (schematic, before commit dff1f3e). A knee made of thresholds cannot sit
between 0.95 V and 1.3 V over the specification's ranges, so the limiter became a shunt
regulator referred to the trimmed V_T (design review, D1). Its clamp_iv gave 467 to 1415 uA at
1.3 V and knees of 1.130 to 1.226 V at every corner and crossing (schematic, commit c2f7d9e).

Rail overshoot while charging 100 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

whole ended at 1.36 V at tt, 1.32 V at slow_cold and 1.30 V at fast_hot (fresh-clone CI run of
commit d91355e, schematic), because the rail rose about 0.1 V/us into 100 pF and the stack
limiter's gate slewed on 30 nA. The shunt regulator's first sizes still let limiter_step peak at
1.52 V at tt (schematic, between commits d04b43f and c2f7d9e, not otherwise recorded). A 16/1
clamp with CC, 3.75 pF from the rail to its gate, lets a fast rise reach the gate almost one to
one. limiter_step then peaked at 1.272 V at slow_cold and whole at tt at 1.098 V (schematic,
commit c2f7d9e), and the fresh-clone CI run of commit 0f0d193 gave 1.2777 V and 1.1201 V, both
at slow_cold (extracted core, CC since widened to 5.4 pF).

Cold start held at 0.35 V by CC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CC at over twenty gate capacitances the clamp gate followed the rail while the amplifier
was off, so a cold start at -10 dBm stopped at a 0.35 V rail with 34 uA in the clamp and the
reference never started (startup at tt, schematic, commit c2f7d9e). MEL, which lifted N1 to turn
MN2 on (commit 92d946d), could not at that rail. MGD, an NMOS from the gate to VSS driven by an
inverter on EN, now holds the gate at 9 mV 1.5 us into the start (schematic, commit 30958f1),
but nothing bounds the rail until reference good, and the same run reached 1.63 V at 6 us. This
is open under startup_rail_max (startup_rail_max, attempts 1 and 2).

Loop margin on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 nF and 5 uA in the clamp the loop gave 47.0 deg at fast_hot on the schematic and 45.0
deg on the extraction. The crossing is set by the clamp's gm over C_store and the phase by the
zero of CC with the amplifier, so a smaller tail moved it by only 0.4 deg. CC at 60 um gave 52.1
deg on the schematic and 51.5 deg on the extraction, and CC is now 60 um (loop at fast_hot,
commit 8bf7a24).

MGD's leakage against the loop margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MGD at 2/0.5 leaked into the amplifier's output at ff and 70 C, so the 10 nF loop at 5 uA fell
from 51.5 deg to 32.6 deg at fast_hot (fresh-clone CI run of commit b9748c1, extracted core).
Off at ff and 70 C with 0.2 V across it, MGD passes 7.0 nA at 2/0.5 and 1.3 nA at 0.5/4 (by-hand
DC runs of the device alone). With MGD at 0.5/4 the loop gave 45.5 deg at fast_hot and at least
50.8 deg at every other corner and crossing (signoff sim of loop, extracted core, commit
9f7c800), and 45.45 deg at fast_hot in the fresh-clone CI run of commit 0f0d193.

Capacitive divider on the clamp gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MGD joined an 8.4 pF cmim (CG) to the clamp gate until reference good, so CC and CG held the
gate near 0.38 of the rail, and the cold start at tt and -10 dBm was held at 0.866 V (startup,
extracted core, commit cec3008). A divider holds a weak input low as well, and fed 5 uA at ff
and 70 C the rail stopped at 0.47 V with the reference never starting (by-hand run on the
schematic, commit not recorded). No share of the rail serves both ss at 0 C and ff at 70 C, so
the change was withdrawn in commit 95ef2a8 (startup_rail_max, attempt 3).

Rail held below the knee after reference good
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After reference good a rise of the rail lifts the clamp gate through CC, and below the knee the
amplifier lowers it with a few nanoamps against 5.4 pF, so the rail creeps at about 0.3 mV/us.
Fed 1.45 V through 70 kohm into 100 pF at ff and 70 C, PG rose at 26.2 us (by-hand run on the
schematic, commit 9f7c800), and on the extracted core at 12.2 us with the rail at 0.875 V at 20
us (by-hand run, commit 6524a8d). The CC path that holds limiter_step under 1.3 V at slow_cold
is the one that lifts the gate. A fix needs an output stage that drives the gate with tens of
nanoamps both ways at slow_cold and draws nothing with the gate at 0 V, and none is built
(limiter_below_knee). Three attempts were not kept:

- The gate held until PG instead of reference good. PG rose at 10.5 us and the rail stood at
  1.099 V at 20 us (by-hand run on the extracted core of commit 6524a8d with the change, code
  8), but the review of the change (H1) found that a fast rail would pass 1.3 V before PG rises.
- A sink switched by a comparator on the pair's tail and limited by the pair's current. The step
  deck ran to 1.790 V at fast_hot, because the starved pair gave the sink no current.
- The sink limited from ILIM, with a source for the other side of a window around V_T. The creep
  deck gave 1.039 V at 20 us, but the step deck peaked at 1.331 V at slow_cold, over 1.3 V.

The last two were by-hand runs on the schematic of commit 81af232. Their creep deck is the feed
above from an empty rail, code 8, and their step deck holds the limiter_step feed at 1.0 V for
60 us and steps it with 100 pF. Unchanged, the decks gave 0.871 V at 20 us and step peaks of
1.208 V at slow_cold and 1.126 V at fast_hot.

Clamp gate lifted slowly after a late reference good
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold reference good can come with the rail above the knee, and then only the amplifier
lifts the clamp gate. Fed 1.45 V through 70 kohm into 100 pF, reference good rose at 22.0 us
with the rail at 1.286 V, and the rail still stood at 1.427 V at 60 us (by-hand run on the
extracted core of commit 6524a8d). The amplifier drove the gate with about 1.2 nA, because its
adaptive tail fired in bursts about 8 us apart instead of staying grown, and a faster load
mirror did not help (by-hand schematic runs, commit not recorded). The cold start's end rail of
2.365 V at slow_cold, 1 us after PG (fresh-clone CI run of commit 6524a8d), is the same fault,
open under startup_rail_max.

Rail step with the reference running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

limiter_step first fed the rail from 8.7 V behind 137 kohm, fitted once at tt, and started it
from a 1.0 V source behind that resistance and the 1 Mohm load, so the rail began at 0.91 V at tt
and 0.87 V at slow_cold, and the row read at most 1.2777 V (fresh-clone CI run of commit
512409a). With the feed measured at each corner and the rail held at 1.0 V until the step, the
100 pF peak is 1.3503 V at tt, 1.4000 V at slow_cold and 1.2983 V at fast_hot. Stepped from the
knee, where the -19 dBm feed holds the rail, it is 1.3683 V at fast_hot (signoff sim
limiter_step at each corner, commit 909764e). After reference good the clamp gate is lifted only
by CC's coupling from the rail, because the amplifier drives it with a few nanoamps. From 1.0 V
the gate must rise 0.35 to 0.40 V (tt, slow_cold) while the rail may rise 0.3 V, and from the
knee 0.12 to 0.16 V while the rail may rise 0.08 to 0.10 V.

Four attempts at a mend were run on the schematic and not kept (limiter_step, attempts 1 to 4):
a faster tap with a capacitor on the adaptive tail, a boost fed from the rail's slew, a floor
under the clamp gate, and a boost biased by the clamp's current above a threshold. A node that
idles at a nanoamp must swing about 0.25 V before it carries the microamps that the gate needs,
so no slew-fed boost acts within the knee start's 0.1 V. The floor held every hold start below
1.3 V, but it adds leakage at fast_hot, where clamp_at_095 has 5 nA left, and every sizing that
kept the leakage off left the hold start over 1.3 V at tt. The clamp-biased boost either tracked
the clamp too closely to help or, with its sink held, fought the whole rise from 1.0 V and left
the rail below the knee. The five rows stand in signoff/pending. A fix needs a floor that is
exactly off at the hot corners, and a stage that compares the rail with the knee rather than
with its own recent level, with an idle current taken from the clamp's own current above a
threshold, which is microamps on the knee and nothing below it.

Limiter bias mirror on the whole reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MNL sank a full I_ref from the 32-finger MPB diode to feed a tail of I_ref/16, so 68 nA of the
0.95 V budget at fast_hot biased a 4 nA tail (by-hand split on the schematic). With MNL at
I_ref/4 and MPB at 8 fingers clamp_iv peaked at 0.2508 uA and idle gave 0.568 uA, and with MNL
at about I_ref/6 (twice the length) and MPB at 4 fingers 0.2450 uA and 0.562 uA, all at fast_hot
(by-hand signoff sim runs on the extracted core before commit 88f516b). The fresh-clone CI run
of commit 0f0d193 gave the same 0.24496 uA and 0.56217 uA. The 450 nA budget is still missed,
because the clamp leaks 161 nA at 1.0 V and bias and pgood take 297 nA (by-hand split on the
schematic).

ramp_slow past its time-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ramp_slow at fast_hot passed its 15-minute time-out (fresh-clone CI run of commit 88f516b). From
10 ms on ngspice takes steps of about 0.25 us as the rail nears the knee, with no oscillation in
the saved waveform, and the run took about 24 minutes alone (by-hand run). ramp_slow now has an
hour (commit 6524a8d), and ran 869 s at fast_hot in the fresh-clone CI run of commit 0f0d193.

Stacked clamp against its leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two series 32/1 NMOS in place of the 16/1 clamp cut its leakage at fast_hot and 0.95 V from 142
nA to 94 nA only, because at L = 1 um the stack effect is small, and at slow_cold passed 5.1 uA
against 8.2 uA with 0.3 V on the gate (by-hand DC runs of the devices alone, recorded with
commit 88f516b). Not taken.

Looser tolerance for the RF transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With reltol at 1e-3 the first microsecond of the cold start at tt took 483 s instead of 915 s,
but the rail stood 11 % lower at 0.4 us (0.152 V against 0.170 V), so the rectified current
moved by about a tenth (by-hand runs of startup's deck on the extracted core, recorded with
commit 88f516b). The tolerance stays at 1e-4.


Reference and power-good
------------------------

Reference mirror enlarged for mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A larger PMOS mirror halved the threshold mismatch at tt, from 29.5 mV to 15.3 mV sigma over 20
samples (schematic, commit 90e2efa), but slowed the reference's start. In the 10 us ramp at
slow_cold I_ref dropped to 1.3 nA after the start-up branch let go and reached only 10.9 nA 20
us after the ramp, with PG already high, and the larger comparator alone stopped the same ramp
on a time step too small. Both went back (schematic, commit 0b574e6), and R_T was raised from
7.55 to 7.70 Mohm to centre the codes instead (commit dd79135).

Reference-good before V_T had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reference good from the threshold diode's current against I_ref rose at tt with V_T at 0.217 V
of its 0.359 V and the rail at 0.656 V (ramp, schematic, commit f083347), because I_ref itself
still climbed with the rail. MG now takes a tap 40 % up R_T against I_ref/4, so it turns on at a
fixed fraction of the final I_ref. ramp then gave reference good at 1.108 V at tt, 1.185 V at
slow_cold and 0.756 V at fast_hot (commit dd79135, bias and pgood schematic, the core from
Magic's extraction in that commit's configuration).

Power-good divider behind a rising rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

whole at slow_cold ended with PG low (run not recorded). With the rail forced from 0.85 V to
1.15 V at 80 mV/us, the 30 Mohm divider's own capacitance held its taps about 3 us behind, 17 %
below ratio at the end of the ramp. CSU, 0.66 pF from the rail to the top of the divider, keeps
the tap within 2.2 % and PG rose at 1.077 V (tt, code 8, bias and pgood schematic, commit
306cedc). It is sized under exact tracking, because at 0.8 pF the tap ran ahead and could trip
early.


Extraction, match and build
---------------------------

Nets of the extracted core named as in the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An extracted core is one flat subcircuit (``xh.xcore.xrect_v1``), but the trim search and
rf_steady named its nets as in the schematic (``xh.xcore.xrect.v1``). ngspice only warned, and
went on from the symmetric latch state. The decks that Python writes now take the extraction's
names, and that warning voids a run (commit 0fd9b7e, Magic's extraction).

Default solver on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's default solver took 0.3 s a DC point on the extracted core (2,000 capacitors and 208
rhigh stripes) against 12 ms with KLU, which every configuration now selects (commit 5874f31,
Magic's extraction).

L-match solved on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The match was solved on the schematic's pins, 7.68 kohm in parallel with 0.123 pF (rf_steady at
tt, -16 dBm, schematic, commit dcd04dc). The extraction adds 66 fF across the pins, and the
match then passed 49.7 % of the available power out of the port and 27.6 % to the pins
(rf_steady at tt, Magic's extraction, commit 0fd9b7e). The match is now solved on the extracted
core (commit 3337898), and the fresh-clone CI run of commit 0f0d193 gave 99.577 % and 64.457 %
(match_delivered_share).

Model's own runs cut to the transistors' length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With rf_steady at 120 cycles, the model's own searches at the same length put its input
resistance at slow_cold 11.16 % off the transistors' at 30 kohm and its rail 1.08 % off at 100
kohm, against 1.71 % and 0.003 % at 200 cycles (fresh-clone CI runs of commits 3408bbc and
d2c19f8, with the same fitted card). The model's power lag starts at zero with the match far
off, so the model settles over about 150 cycles. Its runs cost under a second, so they now run
400 cycles with the last 100 averaged, and the same card then gave 1.87 % and 0.09 % (by-hand
search on the model with the card of the CI run of commit 3408bbc).

Model fit started from the powers grouped by their median
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench runs at tt, slow_cold and fast_hot stopped at the fit (by-hand signoff sim
on the extracted core, before commit 130d053). Its start fitted a line through the points below
and above the median power, and the lower group mixed -22 and -16 dBm runs, so the line rose
with the rail. The start is now a grid over the exponents of I = a0 (P/p_ref)^alpha - b0
(P/p_ref)^beta V, linear in a0 and b0. The tt records then fitted within 0.7 % at -16 and -10
dBm but 7 to 31 % off at -22 dBm, under 2 uA (by-hand fit of the bench's records).

make on a fresh clone without the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a fresh clone ``make`` built only the netlists and stopped in signoff sim with "there is no
file build/extracted/core_sim.spice" (by-hand signoff sim in a folder with no extraction), and
where it ran it printed signoff's judgement of rows set at other conditions. ``make`` now builds
the drawn core and the model first and prints only its own figures (by-hand ``make`` of commit
0f0d193: PCE 57.845 % and a 1.2031 V rail at tt, -16 dBm into 100 kohm).


CI time
-------

Cold start behind the searches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the fresh-clone CI run of commit 0f0d193 the cold start at slow_cold began at about 2570 s
and ran 2626 s, so it set CI's 5419 s. signoff starts a configuration's runs in the order of
its rows, the locked ones first, and startup_rail_max came after the searches. slow_cold and
fast_hot now run in signoff/coldstart.toml, beside the main configuration, and stop at PG once
the rail has fallen 10 mV below its peak (commit d9359d0). With trap at 20 points a cycle the
slow_cold run took 1682 s among eight other runs on the 8 cores, PG rose at 13.19 us and the
rail peaked at 2.3977 V, against 2.391 V with gear (signoff sim startup at slow_cold, commit
d9359d0).

Reference good read from a glitch at the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cold start took reference good as the first rise of GOOD over half the rail, and at
slow_cold that came at 0.73 ns, while both sat near zero (signoff sim startup at slow_cold,
commit d9359d0). The peak "since reference good" was then the run's own peak. The deck now takes
the last rise before its stop test (commit aa28f0e), and the CI run of commit 512409a
gave reference good at 13.19 us at slow_cold and 8.23 us at tt.

Cold start at tt stopped before its peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cold start at tt stopped 1 us after PG and read 2.12 V (fresh-clone CI run of commit
0f0d193). Held until the rail had passed its peak since reference good, the rail went on
rising after PG at 8.23 us to 2.1962 V at 13.48 us (fresh-clone CI run of commit d2c19f8),
because the limiter cannot pull it down once the reference runs (see "Clamp gate lifted slowly
after a late reference good"), so the old figure was not the peak. The run now ends a microsecond after the last peak or 10 mV below it,
whichever comes first (commit d2c19f8), and took 2023 s.

Cold start's points counted from the trim search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

doc/cpu.rst gave the cold start 467 ms a point from the CI run of commit 0f0d193, but its
transient ends at a stop condition and prints no row count, so the 5616 rows counted there were
the trim search's. The deck now echoes its own count, and harvest/cpu_report.py reads it with
the counts of the logs below the run's folder (commit d9359d0).

limiter_step, attempt 3: a floor under the clamp gate
=====================================================

Rows: as in attempt 1.

Tried: a floor under the clamp gate after reference good. A PMOS unit of MPB (1/4, gate on
ILIM) feeds I_LIM/4 into an NMOS diode stack, 0.5/4 over a replica of the clamp (four fingers
of 1/1), and a 0.5/4 NMOS follower from the rail sources into the gate. The amplifier's largest
pull-down is also I_LIM/4, so the gate rests where the replica carries I_LIM/4 instead of at
0 V, which is 64 mV at tt and 137 mV at slow_cold with a 1.0 V rail. Before reference good
ILIM sits at the rail and the floor is off.

Run: as in attempt 1 at tt, slow_cold and fast_hot, with the stand-in feed at every corner. The
knee start held the rail at 1.21 V until 1 us, fed it from 2.1 V behind 150 kohm (about the
-19 dBm current) until 40 us, and then stepped to the -10 dBm stand-in.
idle, clamp_iv and loop were run with signoff sim on the schematic with the floor added.

Result: the rail held at 1.0 V until the step peaked at 1.2889 V (tt), 1.2718 V (slow_cold) and
1.2733 V (fast_hot) with 100 pF, 1.2883 V and 1.2720 V with 1 nF, and 1.2839 V and 1.2697 V with
10 nF (tt and slow_cold). idle read 0.286 uA at tt (0.240 uA without the floor), 0.183 uA at
slow_cold (0.148 uA) and 0.661 uA at fast_hot (0.562 uA, 17.7 % more), because the floor still
lifts the gate from 6 mV to 23 mV there. The knee start at fast_hot peaked at 1.3678 V
(1.3723 V without the floor), because the gate already sits above the floor on the knee. The
loop kept 48.07 deg at fast_hot (46.04 deg without the floor), and one of clamp_iv's 20 samples
at tt lost its operating point. A follower a quarter the width of its diode, over a replica twice as wide, lowered the floor at
both corners together (26 mV at tt, 16 mV at fast_hot).

Variants: wider followers raised the floor at every corner together (1/4: 81 mV at tt, 30 mV
at fast_hot). A minimum-length NMOS with its gate grounded across the follower's diode, which
steals I_LIM/4 only where leakage is high, and followers of 0.5/16 cut the rise at fast_hot, but
the floor that remained at tt fell with it: 49 mV at tt and 7 mV at fast_hot (4 mV without the
floor) with a 32/0.13 device, where the hold start reached 1.3006 V at tt, and 54 mV and 7 mV
with a replica of half the width and 64/0.13, where it reached 1.2982 V at tt, 1.2565 V at
slow_cold and 1.2868 V at fast_hot. The last still adds 12.5 nA to the rail current at 0.95 V at fast_hot (operating-point sweeps of the
rail with bias and pgood, schematic), because any current into the gate at that corner lifts it
a few millivolts against the amplifier's nanoamp pull-down. With the follower's drain on its own
gate instead of the rail, so that it has no voltage to leak across once the leaking device has
emptied its diode, fast_hot rose by only 2.6 to 6.2 nA at 0.95 V, but the floor at a 1.0 V rail
fell to 22 to 40 mV at tt, and with 16/0.13 and a 1/1 replica the hold start reached 1.3159 V at
tt and 1.3104 V at slow_cold.

Why it fails: the first sizing worsens housekeeping_corners by more than a tenth at fast_hot.
The variant that keeps the hold start below 1.3 V at tt, by 1.8 mV on the stand-in feed, still
adds 12.5 nA at 0.95 V at fast_hot, more than the 5 nA that clamp_at_095 has left there
(0.24496 uA against 0.25 uA in the fresh-clone CI run of commit 512409a). At fast_hot the rail
held at 1.0 V already stays below 1.3 V without a floor (1.2893 V). The floor barely moves the
knee start, where the gate must rise 0.12 to 0.16 V while the rail may rise 0.08 to 0.10 V. A fix
needs a floor that is exactly off at the hot corners and, for the knee start, a stage whose idle
current is the part of the clamp's own current above a threshold, which is microamps on the knee
and nothing below it, so that clamp_at_095 does not pay for it.

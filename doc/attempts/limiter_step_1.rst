limiter_step, attempt 1: a faster tap and a capacitor on the adaptive tail
==========================================================================

Rows: highest rail when the -10 dBm feed steps on with the rail held at 1.0 V until the step,
or settled on the knee at -19 dBm, with 100 pF and 1 nF, at most 1.3 V at tt, slow_cold and
fast_hot (limiter_step_peak_* and limiter_knee_step_*).

Tried: a 73 fF cmim from the rail to the selected tap VP, because the 26 Mohm divider lets the
tap lag a fast rail by microseconds, and 0.49 pF from the adaptive-tail node Z to ground, so
that MPA's gate stays put while the rail rises and the tail grows with the rise.

Run: by-hand transients on the schematic core, bias and pgood of commit d59ee4d at tt, code 8,
100 pF and 1 Mohm, the rail held at 1.0 V through 10 ohm until 2 us and then fed from 8.7 V
behind 137 kohm (the tt feed of the earlier bench).

Result: highest rail 1.3468 V without a change, 1.3464 V with the tap capacitor, 1.3741 V with
the Z capacitor and 1.3641 V with both. The clamp gate followed the rail one to one
(G = V_rail - 0.996 V) in every run.

Why it fails: the amplifier's tail is 2.9 nA at tt, so it moves the 5.7 pF on the gate by at most
0.25 mV/us, while the gate must rise about 0.35 V within the half microsecond that the rail
takes to reach 1.3 V. The tail that the Z capacitor adds is steered to the tap side while the rail
is below the knee, and its mirror pulls the gate down.

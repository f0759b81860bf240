limiter_step, attempt 2: a boost fed from the rail's slew
=========================================================

Rows: as in attempt 1.

Tried, each with the tap capacitor of attempt 1:

- 2 pF and 5 pF from the rail into the amplifier's tail node CS, so that the tail carries the
  capacitor's current while the rail rises;
- a second PMOS pair (1/1 against 1/1 and 4/1, gates on VP and V_T), its tail fed by 2 or 4 pF
  from the rail, its V_T side into the clamp gate and its tap side to ground;
- a PMOS from the rail into the clamp gate, its gate held by a 1 pF cmim on a diode biased at
  1 nA, so that its current grows with the rail's rise above its held gate.

Run: as in attempt 1, at tt with 100 pF, and the last also with 1 nF and with the PMOS four
times wider.

Result: 1.3609 V and 1.3711 V with the tail capacitors, 1.3461 V to 1.3463 V with the second
pair. The held-gate PMOS gave 1.2835 V (100 pF) and 1.2711 V (1 nF), but it feeds its 1 nA into
the gate at rest, which lifts the gate to 43 mV at a 1.0 V rail, and four times wider it held the
clamp on and pulled the rail down to 0.71 V.

Why it fails: a node that idles at a nanoamp must swing about n U_T ln(1000), some 0.25 V,
before it carries a microamp, and it swings only as far as the rail has risen. The current into
CS goes to the tap side below the knee, and the second pair's common source rests below
conduction and follows the rail. The held-gate PMOS helps mainly by the current it feeds into
the gate at rest, which attempt 3 sets on purpose.

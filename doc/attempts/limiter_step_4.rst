limiter_step, attempt 4: a boost biased by the clamp's current above a threshold
================================================================================

Rows: as in attempt 1.

Tried: a replica of the clamp (NMOS 4/1 on the gate, a sixteenth of the clamp) against a PMOS
source of four MPB units on ILIM, so that a PMOS diode (1/1) carries only the replica's current
above about 24 nA at tt, nothing below the knee and a few tenths of a microamp on it. A PMOS
twice that diode, its gate held by 4 Mohm and 1 pF, sources into a node sunk by an NMOS that
carries 1.5 times the diode's copy, so that only a rise of the rail above its held level drives
current into the clamp gate, through an NMOS diode. The sink's gate was first taken straight
from its diode, and then held by 4 Mohm and 1 pF as well.

Run: signoff sim limiter_step at fast_hot on the schematic of commit 73e5826 with the boost added
to the limiter, and with the bench's 3 dB raise of a source that the pins do not take, which
came in after that commit. Without the boost the same run gave 1.2944 V (hold, 100 pF) and
1.3698 V (knee, 100 pF).

Result: with the sink taken from its diode, the hold start peaked at 1.2542 V and the knee start
at 1.3650 V (100 pF) and 1.3551 V (1 nF). With the sink held, the hold start at 100 pF rose to
1.2224 V, was pulled down to 1.1075 V by 5 us and stood at 1.2284 V at 199.7 us, so the bench
refused the undecided peak. The rail current at 0.95 V at fast_hot rose by 30 nA (operating
point sweep, schematic).

Why it fails: with the sink taken from its diode, the sink's capacity grows with the clamp
current as CC lifts the gate, at the same rate as the held source grows with the rail, so the
excess stays small. Held, the sink starts at zero and the source's held level is the 1.0 V
start, so the boost fights the whole rise and leaves the rail below the knee, where the
amplifier lowers the gate with nanoamps. A fix must compare the rail with the knee rather than
with its own recent level, and its idle at fast_hot below the knee must stay under the 5 nA
that clamp_at_095 has left.

startup_rail_max, attempt 2: clamp gate held at 0 V until reference good
=========================================================================

Row: highest rail during the cold start at -10 dBm available into 100 pF and 1 Mohm, while
the reference starts, at most 1.3 V at tt, slow_cold and fast_hot.

Tried: MGD, an NMOS from the clamp gate to VSS driven by an inverter on reference good, holds
the gate at 0 V until the reference runs (the committed circuit).

Run: startup on the extracted core in the fresh-clone CI runs of commits 0255a99, 6524a8d
and 0f0d193.

Result: the rail reached 2.122 V at tt, 2.391 V at slow_cold and 1.739 V at fast_hot (0255a99),
and 2.391 V at slow_cold again (6524a8d and 0f0d193). Nothing bounds the rail before reference good.

Why it fails: with the gate held, the limiter has no path at all until the reference runs,
and at -10 dBm into 100 pF the rail rises about 0.4 V a microsecond.

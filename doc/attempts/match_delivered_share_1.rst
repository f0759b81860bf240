match_delivered_share, attempt 1: first-cut low-pass L-match
=============================================================

Row: available power delivered at the rectifier pins through the L-match, at least 90 % at
tt, -16 dBm into 100 kohm.

Tried: a low-pass L-section, series coils of 66.2 nH a side with Q of 30 and 77.2 fF across
the pins, solved for the schematic's pins.

Run: rf_steady at tt, -16 dBm into 100 kohm, on the schematic of commit dcd04dc.

Result: 63.1 % delivered at the pins, 82.7 % of the available power out of the port.

Why it falls short: with coils of Q 30, each coil loses omega L / Q, and at about 8 kohm
across the pins the section's own Q is about 12.6, so at most 1 / (1 + 12.6 / 30), about
70 %, can reach the pins whatever the values.

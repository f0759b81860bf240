match_delivered_share, attempt 3: high-pass L-match on the extracted core
=========================================================================

Row: available power delivered at the rectifier pins through the L-match, at least 90 % at
tt, -16 dBm into 100 kohm.

Tried: a high-pass L-section, 50.89 nH across the pins with Q of 30 and 726.8 fF feeds
(benches/rf_port_highpass.spice), so that the one coil sits across the pins.

Run: rf_steady at tt, -16 dBm into 100 kohm with --port benches/rf_port_highpass.spice, on
the extracted core of commit 3337898.

Result: 51.6 % delivered at the pins, 99.1 % of the available power out of the port.

Why it falls short: the shunt coil at Q 30 is a parallel loss of about Q omega L, 9.1 kohm,
next to the pins' 8 kohm, so it takes about half of what leaves the port. Coils of a Q far
above 30, or pins of a far lower resistance, would be needed.

match_delivered_share, attempt 2: low-pass L-match solved on the extracted core
===============================================================================

Row: available power delivered at the rectifier pins through the L-match, at least 90 % at
tt, -16 dBm into 100 kohm.

Tried: the same low-pass L-section solved again for the extracted core's pins (8.03 kohm in
parallel with 0.189 pF at tt, -16 dBm): 42.83 nH a side with Q of 30 and 135.4 fF across the
pins (harvest/match.py).

Run: rf_steady at tt, -16 dBm into 100 kohm, on the extracted core of commit 3337898, and the
fresh-clone CI run of commit 0f0d193.

Result: 64.3 % delivered at the pins, 99.6 % of the available power out of the port
(3337898), and 64.457 % and 99.577 % (0f0d193). The port is matched, so what is lost is lost in the coils.

Why it falls short: the coils' loss bound of attempt 1 (about 70 % at Q 30) holds for any
low-pass section; harvest/match.py puts the best one at 65.8 %.

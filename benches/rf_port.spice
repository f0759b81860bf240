* 50 ohm differential port and balanced L-match, 953 MHz

* The bench sets .param asrc, the differential open-circuit peak in volts. No default is given
* here, so a bench that forgets it fails instead of running at a stale level.

.param rf_freq=953e6

* SOURCE
vport_p port_src_p 0 sin(0 {asrc/2} {rf_freq})
vport_n port_src_n 0 sin(0 {-asrc/2} {rf_freq})
rport_p port_src_p port_p 25
rport_n port_src_n port_n 25

* L-MATCH
* Solved at tt for -16 dBm delivered into 100 kohm with the rail settled, on the extracted core
* (harvest/match.py on the converged run of rf_steady, commit 0fd9b7e). The fundamental input
* impedance at the pins was 8.03 kohm in parallel with 0.189 pF (differential). Coil loss is
* omega L / 30.
vfeed_p port_p feed_p 0
lmatch_p feed_p coil_p 42.83n
rcoil_p coil_p match_p 8.55
vfeed_n port_n feed_n 0
lmatch_n feed_n coil_n 42.83n
rcoil_n coil_n match_n 8.55
cmatch match_p match_n 135.4f

* PIN SENSE
* Delivered power is v(rfp)*i(vsense_p) + v(rfn)*i(vsense_n), averaged over whole cycles.
vsense_p match_p rfp 0
vsense_n match_n rfn 0

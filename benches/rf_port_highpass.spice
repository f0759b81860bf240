* 50 ohm differential port and balanced high-pass L-match, 953 MHz

* The bench sets .param asrc, the differential open-circuit peak in volts. No default is given
* here, so a bench that forgets it fails instead of running at a stale level.

.param rf_freq=953e6

* SOURCE
vport_p port_src_p 0 sin(0 {asrc/2} {rf_freq})
vport_n port_src_n 0 sin(0 {-asrc/2} {rf_freq})
rport_p port_src_p port_p 25
rport_n port_src_n port_n 25

* HIGH-PASS L-MATCH
* The alternative to the low-pass match, solved from the same run: a feed capacitor in each
* line and one coil across the pins, whose loss is a parallel 30 omega L.
vfeed_p port_p feed_p 0
cfeed_p feed_p match_p 726.8f
vfeed_n port_n feed_n 0
cfeed_n feed_n match_n 726.8f
lshunt match_p match_n 50.89n
rcoil match_p match_n 9.14k
* the feed capacitors leave the pins with no DC path, so they are held at ground through 1 Gohm
rdc_p match_p 0 1g
rdc_n match_n 0 1g

* PIN SENSE
* Delivered power is v(rfp)*i(vsense_p) + v(rfn)*i(vsense_n), averaged over whole cycles.
vsense_p match_p rfp 0
vsense_n match_n rfn 0

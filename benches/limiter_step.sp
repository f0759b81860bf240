limiter step: the rail fed through the rectifier's output resistance, no RF

.param code=8
.include benches/trim_straps.spice
xcore 0 0 vrail ithr ilim good trim0 trim1 trim2 trim3 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp trim0 trim1 trim2 trim3 pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f
cstore vrail 0 {cstore}
rload vrail 0 1meg

* FEED
* The rectifier at -10 dBm delivered as a Thevenin source, at tt from two runs of
* signoff sim signoff/harvest.toml rf_steady --corner tt --at prf_dbm=-10 --at rload=R
* R = 10 kohm: rail 0.5918 V, 59.2 uA out (closed).
* R = 22 kohm: rail 0.9408 V, 42.8 uA into the load and 13.9 uA into C_store, 56.6 uA out (its
* last run; the search stopped at 20 runs with the rail still rising).
* The two give 137 kohm and 8.7 V. rf_steady holds the delivered power, so the rectifier looks
* like a stiff current source here. The source steps from 1.0 V, which holds the rail there,
* to 8.7 V.
vfeed feed 0 pwl(0 1.0 1u 1.0 1.01u 8.7)
rfeed feed vrail 137k

* stage latches start resolved, as in clamp_iv
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.333 v(xcore.xrect.v1)=0.333
.nodeset v(xcore.xrect.xstage2.a)=0.333 v(xcore.xrect.xstage2.b)=0.667 v(xcore.xrect.v2)=0.667
.nodeset v(xcore.xrect.xstage3.a)=0.667 v(xcore.xrect.xstage3.b)=1.0

.save v(vrail)
.tran 10n 400u
.control
run
let peak = -1
let settled = -1
meas tran peak max v(vrail)
meas tran settled avg v(vrail) from=380u to=400u
if peak < 0
  echo "# the peak was not measured, so no figure is printed"
else
  echo "# settled rail $&settled V"
  echo "vrail_peak_v = $&peak"
end
.endc
.end

limiter step: the rail fed by the rectifier's Thevenin source, which steps at 2 us

.param code=8
.include benches/trim_straps.spice
xcore 0 0 vrail ithr ilim good trim0 trim1 trim2 trim3 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp trim0 trim1 trim2 trim3 pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f
.param cstore=100p
cstore vrail 0 {cstore}
rload vrail 0 1meg

* FEED
* The front end seen from the rail, an open-circuit voltage behind a resistance, switched at
* tstep from (v0, r0) to (v1, r1). harvest/limiter_step.py sets both from RF runs with the rail
* held, at the corner.
.param v0=1.0
.param r0=10
.param v1=9.67
.param r1=156k
.param tstep=2u
.param tstop=200u
vvoc voc 0 pwl(0 {v0} {tstep} {v0} {tstep + 10n} {v1})
vrth rth 0 pwl(0 {r0} {tstep} {r0} {tstep + 10n} {r1})
bfeed 0 vrail i = (v(voc) - v(vrail)) / v(rth)

* stage latches start resolved, as in clamp_iv
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.333 v(xcore.xrect.v1)=0.333
.nodeset v(xcore.xrect.xstage2.a)=0.333 v(xcore.xrect.xstage2.b)=0.667 v(xcore.xrect.v2)=0.667
.nodeset v(xcore.xrect.xstage3.a)=0.667 v(xcore.xrect.xstage3.b)=1.0

.save v(vrail) v(good) v(pg)
* Steps are held to 50 ns, because with steps of up to 600 ns the 10 nF run at tt stopped on a
* time step too small at 130 us.
.tran 10n {tstop} 0 50n
.control
run
wrdata limiter_step.dat v(vrail) v(good) v(pg)
.endc
.end

model block run: limiter I-V with the reference running, no RF
vsupply supply 0 1.0
rsupply supply vrail 1
.param code=8
.include benches/trim_straps.spice
xcore 0 0 vrail ithr ilim good trim0 trim1 trim2 trim3 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp trim0 trim1 trim2 trim3 pg good 0 pgood
cpg pg 0 10f

* stage latches start resolved
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.317 v(xcore.xrect.v1)=0.317
.nodeset v(xcore.xrect.xstage2.a)=0.317 v(xcore.xrect.xstage2.b)=0.633 v(xcore.xrect.v2)=0.633
.nodeset v(xcore.xrect.xstage3.a)=0.633 v(xcore.xrect.xstage3.b)=0.95

.control
dc vsupply 0.95 1.35 0.005
wrdata model_limiter.dat v(vrail) i(vsupply) v(good)
.endc
.end

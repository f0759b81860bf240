core rail current at 1.3 V, limiter clamping
* The core alone, RF pins at DC. ILIM sinks the reference's current at the corner (ilim_na),
* VT comes from a 0.358 V source, EN is at the rail and TRIM is at code 8.
vsupply vrail 0 1.3
xcore 0 0 vrail vt ilim vrail 0 0 0 vrail 0 core
vt vt 0 0.358
ilim ilim 0 {ilim_na * 1e-9}

* The nodesets start the stage latches on their resolved side, as in clamp_iv, but a DC sweep
* can still settle on a stage's symmetric point; that adds at most about 0.5 uA (ff, 70 C)
* to the hundreds of microamps that the clamp takes at 1.3 V.
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.267 v(xcore.xrect.v1)=0.267
.nodeset v(xcore.xrect.xstage2.a)=0.267 v(xcore.xrect.xstage2.b)=0.533 v(xcore.xrect.v2)=0.533
.nodeset v(xcore.xrect.xstage3.a)=0.533 v(xcore.xrect.xstage3.b)=0.8

.control
dc vsupply 0.8 1.35 0.005
meas dc irail find i(vsupply) at=1.3
let irail_ua = -1e6 * irail
echo "irail_ua = $&irail_ua"
.endc
.end

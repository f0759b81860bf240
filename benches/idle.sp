idle rail current with no RF
.include netlist/harvester.spice
.param asrc=0
.include benches/rf_port.spice

* rail held at vdd through 10 ohm, mid trim code
vsupply supply 0 {vdd}
rsupply supply vrail 10
xh rfp rfn vrail pg 0 0 0 vrail 0 harvester
cpg pg 0 10f

* start the stage latches from their resolved state, as in clamp_iv
.nodeset v(xh.xcore.xrect.xstage1.a)=0 v(xh.xcore.xrect.xstage1.b)=0.333 v(xh.xcore.xrect.v1)=0.333
.nodeset v(xh.xcore.xrect.xstage2.a)=0.333 v(xh.xcore.xrect.xstage2.b)=0.667 v(xh.xcore.xrect.v2)=0.667
.nodeset v(xh.xcore.xrect.xstage3.a)=0.667 v(xh.xcore.xrect.xstage3.b)=1.0

* the reference must run and GOOD be high, or the current reads low
.save i(vsupply) v(xh.good) @n.xh.xbias.xmn1.nsg13_lv_nmos[ids]
.tran 20n 40u
.control
run
meas tran iavg avg i(vsupply) from=20u to=40u
meas tran iref find @n.xh.xbias.xmn1.nsg13_lv_nmos[ids] at=40u
meas tran vgood find v(xh.good) at=40u
let irail_ua = -1e6 * iavg
let iref_na = 1e9 * iref
echo "irail_ua = $&irail_ua"
echo "iref_na = $&iref_na"
echo "good_v = $&vgood"
.endc
.end

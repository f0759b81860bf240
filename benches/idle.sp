idle rail current with no RF
* The blocks are placed as in the top (netlist/harvester.spice) but at the deck's own level,
* so that the core's inner nets keep their names on the extracted core too. No RF: the RF
* pins are at ground, as the L-match holds them at DC.
vsupply supply 0 {vdd}
rsupply supply vrail 10
xcore 0 0 vrail ithr ilim good 0 0 0 vrail 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp 0 0 0 vrail pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=15f
cpg pg 0 10f

* start the stage latches from their resolved state, as in clamp_iv
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.333 v(xcore.xrect.v1)=0.333
.nodeset v(xcore.xrect.xstage2.a)=0.333 v(xcore.xrect.xstage2.b)=0.667 v(xcore.xrect.v2)=0.667
.nodeset v(xcore.xrect.xstage3.a)=0.667 v(xcore.xrect.xstage3.b)=1.0

* the reference must run and GOOD be high, or the current reads low
.save i(vsupply) v(good) @n.xbias.xmn1.nsg13_lv_nmos[ids]
.tran 20n 40u
.control
run
meas tran iavg avg i(vsupply) from=20u to=40u
meas tran iref find @n.xbias.xmn1.nsg13_lv_nmos[ids] at=40u
meas tran vgood find v(good) at=40u
let irail_ua = -1e6 * iavg
let iref_na = 1e9 * iref
echo "irail_ua = $&irail_ua"
echo "iref_na = $&iref_na"
echo "good_v = $&vgood"
.endc
.end

core I-V with ILIM from the reference
* The blocks are placed as in the top, so the core's rail pin can be probed. RF pins at DC.
vsupply supply 0 1.0
rsupply supply vrail 1
xcore 0 0 vrail ithr ilim good trim0 trim1 trim2 trim3 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp trim0 trim1 trim2 trim3 pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f

* trim straps, altered between the two extreme codes
rtrim0h trim0 vrail 1e12
rtrim0l trim0 0 1
rtrim1h trim1 vrail 1e12
rtrim1l trim1 0 1
rtrim2h trim2 vrail 1e12
rtrim2l trim2 0 1
rtrim3h trim3 vrail 1e12
rtrim3l trim3 0 1

* Each stage is a cross-coupled latch with no RF, and DC would settle on its symmetric point,
* which draws 20 times the reverse current of the resolved state that any imbalance reaches
* in silicon. The operating point starts from the resolved state instead.
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.267 v(xcore.xrect.v1)=0.267
.nodeset v(xcore.xrect.xstage2.a)=0.267 v(xcore.xrect.xstage2.b)=0.533 v(xcore.xrect.v2)=0.533
.nodeset v(xcore.xrect.xstage3.a)=0.533 v(xcore.xrect.xstage3.b)=0.8

.probe i(xcore,3)
.control
* code 0
dc vsupply 0.8 1.4 0.005
meas dc low_095 find i(xcore:vrail) when v(vrail)=0.95
meas dc low_130 find i(xcore:vrail) when v(vrail)=1.3
* code 15
alter rtrim0h = 1
alter rtrim0l = 1e12
alter rtrim1h = 1
alter rtrim1l = 1e12
alter rtrim2h = 1
alter rtrim2l = 1e12
alter rtrim3h = 1
alter rtrim3l = 1e12
dc vsupply 0.8 1.4 0.005
meas dc high_095 find i(xcore:vrail) when v(vrail)=0.95
meas dc high_130 find i(xcore:vrail) when v(vrail)=1.3

* worst of both codes
let i_095_ua = 1e6 * dc1.low_095
if dc2.high_095 > dc1.low_095
  let i_095_ua = 1e6 * dc2.high_095
end
let i_130_ua = 1e6 * dc1.low_130
if dc2.high_130 < dc1.low_130
  let i_130_ua = 1e6 * dc2.high_130
end
echo "i_095_ua = $&i_095_ua"
echo "i_130_ua = $&i_130_ua"
.endc
.end

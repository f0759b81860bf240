rf_steady one run: the front end at a source level, rail pre-charged
.include netlist/harvester.spice
.param asrc=0.1
.include benches/rf_port.spice

.param code=8
.include benches/trim_straps.spice
xh rfp rfn vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f

* LOAD AND STORE
.param load_ohm=100k
rload vrail 0 {load_ohm}
vstore vrail store 0
cstore store 0 1n

* PRE-CHARGE
* The rail, its capacitor and the inner stage outputs start at the pre-charge.
.param precharge=1.2
.ic v(vrail)={precharge} v(store)={precharge} v(xh.xcore.xrect.v1)={precharge / 3} v(xh.xcore.xrect.v2)={2 * precharge / 3}

* RUN
.param period={1 / rf_freq}
.param points=40
.param cycles=120
.param measured=40
.options method=gear reltol=1e-4
.save v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrail) i(vstore) v(port_p) v(port_n) i(vfeed_p) i(vfeed_n)
.tran {period / points} {cycles * period} {(cycles - measured) * period} {period / points}
.control
run
wrdata rf_steady.dat v(rfp) i(vsense_p) v(rfn) i(vsense_n) v(vrail) i(vstore) v(port_p) i(vfeed_p) v(port_n) i(vfeed_n)
.endc
.end

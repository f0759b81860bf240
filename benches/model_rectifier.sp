model block run: the front end at a source level with the rail held
.include netlist/harvester.spice
.param asrc=0.1
.include benches/rf_port.spice

.param code=8
.include benches/trim_straps.spice
xh rfp rfn vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f

.param hold_v=0.8
vhold vrail 0 {hold_v}
.ic v(xh.xcore.xrect.v1)={hold_v / 3} v(xh.xcore.xrect.v2)={2 * hold_v / 3}

.param period={1 / rf_freq}
.param points=40
.param cycles=300
.param measured=200
.options method=trap reltol=1e-4
.save v(rfp) v(rfn) i(vsense_p) i(vsense_n) i(vhold)
.tran {period / points} {cycles * period} {(cycles - measured) * period} {period / points}
.control
run
wrdata model_rectifier.dat v(rfp) i(vsense_p) v(rfn) i(vsense_n) i(vhold)
.endc
.end

model in the rf_steady deck: the fitted front end at a source level, rail pre-charged
.param asrc=0.1
.include benches/rf_port.spice
nh rfp rfn vrail 0 hmod

.param load_ohm=100k
rload vrail 0 {load_ohm}
vstore vrail store 0
cstore store 0 1n

.param precharge=1.2
.ic v(vrail)={precharge} v(store)={precharge}

.param period={1 / rf_freq}
.param points=40
.param cycles=120
.param measured=40
.options method=trap reltol=1e-4
.save v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrail) i(vstore) v(port_p) v(port_n) i(vfeed_p) i(vfeed_n)
.tran {period / points} {cycles * period} {(cycles - measured) * period} {period / points}
.control
run
wrdata rf_steady.dat v(rfp) i(vsense_p) v(rfn) i(vsense_n) v(vrail) i(vstore) v(port_p) i(vfeed_p) v(port_n) i(vfeed_n)
.endc
.end

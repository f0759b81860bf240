whole front end from a pre-charged rail at -16 dBm available
.include netlist/harvester.spice
* -16 dBm available from the 50 ohm port: asrc = sqrt(8 x 50 x 25.1 uW)
.param asrc=0.1002
.include benches/rf_port.spice

.param code=8
.include benches/trim_straps.spice
xh rfp rfn vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f
cstore vrail 0 100p

* 1 Mohm load enabled by PG through a kit switch
rload vrail load 1meg
xswitch load pg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* rail pre-charged to 0.85 V, the rest at its operating point there
.ic v(vrail)=0.85 v(xh.xcore.xrect.v1)=0.283 v(xh.xcore.xrect.v2)=0.567
* Trap at 20 points a cycle read the pins' power 0.7 % low in the convergence run of rf_steady,
* where gear damps the L-match and read it 3 % low at 40 points.
.options method=trap reltol=1e-4
.save v(vrail) v(pg)
.tran 50p 6u 0 52p
.control
run
meas tran vrail_max_v max v(vrail)
meas tran rail_end avg v(vrail) from=5.9u to=6u
meas tran pg_end avg v(pg) from=5.9u to=6u
let pg_frac = pg_end / rail_end
echo "pg_frac = $&pg_frac"
echo "vrail_end_v = $&rail_end"
echo "vrail_max_v = $&vrail_max_v"
.endc
.end

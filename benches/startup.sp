cold start of the whole front end from an empty rail
.include netlist/harvester.spice
* -10 dBm available from the 50 ohm port: asrc = sqrt(8 x 50 x 100 uW)
.param asrc=0.2
.include benches/rf_port.spice

* trim straps for the code, mid-scale when the deck runs alone
.param code=8
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}
rtrim0h trim0 vrail {1 + 1e12 * (1 - bit0)}
rtrim0l trim0 0 {1 + 1e12 * bit0}
rtrim1h trim1 vrail {1 + 1e12 * (1 - bit1)}
rtrim1l trim1 0 {1 + 1e12 * bit1}
rtrim2h trim2 vrail {1 + 1e12 * (1 - bit2)}
rtrim2l trim2 0 {1 + 1e12 * bit2}
rtrim3h trim3 vrail {1 + 1e12 * (1 - bit3)}
rtrim3l trim3 0 {1 + 1e12 * bit3}
xh rfp rfn vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f
rload vrail 0 1meg
cstore vrail 0 100p

.save v(vrail) v(pg)
.tran 50p 20u 0 52p uic
.control
* The RF transient costs about three minutes a microsecond on the extracted core, so the run
* stops 1 us after PG rises, long enough to see PG hold. Without PG it runs to 20 us.
stop when v(pg) > 0.5
run
let tpg = time[length(time) - 1]
delete all
if tpg < 19.9u
  let tend = tpg + 1u
  stop when time > $&tend
  resume
end
let tlast = time[length(time) - 1]
let tavg = tlast - 0.1u
meas tran vrail_max_v max v(vrail)
meas tran rail_end avg v(vrail) from=$&tavg to=$&tlast
meas tran pg_end avg v(pg) from=$&tavg to=$&tlast
let pg_frac = pg_end / rail_end
let tpg_us = 1e6 * tpg
echo "pg_frac = $&pg_frac"
echo "vrail_end_v = $&rail_end"
echo "vrail_max_v = $&vrail_max_v"
echo "tpg_us = $&tpg_us"
.endc
.end

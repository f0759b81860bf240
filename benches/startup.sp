cold start of the whole front end from an empty rail
.include netlist/harvester.spice
* -10 dBm available from the 50 ohm port: asrc = sqrt(8 x 50 x 100 uW)
.param asrc=0.2
.include benches/rf_port.spice

.param code=8
.include benches/trim_straps.spice
xh rfp rfn vrail pg trim0 trim1 trim2 trim3 0 harvester
cpg pg 0 10f
rload vrail 0 1meg
cstore vrail 0 100p

* PG must hold this long before the run ends, for pg_frac
.param hold_us=1
.csparam hold_cs={hold_us}

* Trap at 20 points a cycle read the pins' power 0.7 % low in the convergence run of rf_steady,
* where gear damps the L-match and read it 3 % low at 40 points.
.options method=trap reltol=1e-4
.save v(vrail) v(pg) v(xh.good)
.tran 50p 30u 0 52p uic
.control
* STOP RULE
* The RF transient costs minutes a microsecond, so the run stops once its figures are
* decided: PG high for hold_us, and the rail past its peak since reference good, either 10 mV
* below it or a microsecond without a higher point.
* Without PG it runs to 30 us and prints pg_frac and the peak of what it ran.
let hold = hold_cs * 1u
stop when v(pg) > 0.5
run
let tpg = time[length(time) - 1]
delete all
let tgood = -1
let steps = 0
let decided = 0
if tpg < 29.9u
  let gap = v(xh.good) - 0.5 * v(vrail)
  meas tran tgood when gap=0 rise=last
end
while decided = 0
  let tnow = time[length(time) - 1]
  if tnow > 29.9u
    let decided = 1
  else
    let tnext = tnow + 0.2u
    stop when time > $&tnext
    resume
    delete all
    let steps = steps + 1
    let tnow = time[length(time) - 1]
    meas tran peak max v(vrail) from=$&tgood to=$&tnow
    let rail_now = v(vrail)[length(time) - 1]
    let tsplit = tnow - 1u
    let recent = peak
    let earlier = -1
    if tsplit > tgood
      meas tran recent max v(vrail) from=$&tsplit to=$&tnow
      meas tran earlier max v(vrail) from=$&tgood to=$&tsplit
    end
    if (tnow >= tpg + hold) & ((rail_now < peak - 0.01) | (recent < earlier))
      let decided = 1
    end
    if steps >= 150
      let decided = 1
    end
  end
end
let tlast = time[length(time) - 1]
let rows = length(time)
echo "Transient rows: $&rows"
let tavg = tlast - 0.1u
meas tran vrail_max_v max v(vrail)
meas tran rail_end avg v(vrail) from=$&tavg to=$&tlast
meas tran pg_end avg v(pg) from=$&tavg to=$&tlast
let pg_frac = pg_end / rail_end
let tpg_us = 1e6 * tpg
let tgood_us = 1e6 * tgood
let tend_us = 1e6 * tlast
echo "pg_frac = $&pg_frac"
echo "vrail_end_v = $&rail_end"
echo "vrail_max_v = $&vrail_max_v"
if tpg < 29.9u
  echo "tpg_us = $&tpg_us"
  echo "tgood_us = $&tgood_us"
end
echo "tend_us = $&tend_us"
.endc
.end

core I-V at the trimmed code, searched in the same deck
* The blocks are placed as in the top, so the core's rail pin can be probed. RF pins at DC.
* The code search and both sweeps run in this one deck, so they see one mismatch draw.
vsupply supply 0 1.0
rsupply supply vrail 1
xcore 0 0 vrail ithr ilim good trim0 trim1 trim2 trim3 0 core
xbias vrail ilim ithr icmp 0 bias
xpgood vrail ithr icmp trim0 trim1 trim2 trim3 pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f

* trim straps, set by alter between sweeps
rtrim0h trim0 vrail 1e12
rtrim0l trim0 0 1
rtrim1h trim1 vrail 1e12
rtrim1l trim1 0 1
rtrim2h trim2 vrail 1e12
rtrim2l trim2 0 1
rtrim3h trim3 vrail 1e12
rtrim3l trim3 0 1

* Each stage is a cross-coupled latch with no RF. DC settles on its symmetric point, which at
* ff and 70 C draws about 0.4 uA more than the resolved state that any imbalance reaches in
* silicon within a microsecond (latch_resolve), and the nodesets below do not keep the sweeps
* off it. The sweeps give the code, the knee and the current at 1.3 V, where that 0.4 uA does
* not count; the current at 0.95 V comes from a transient held at 0.95 V whose stages start on
* their resolved side (.ic).
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.267 v(xcore.xrect.v1)=0.267
.nodeset v(xcore.xrect.xstage2.a)=0.267 v(xcore.xrect.xstage2.b)=0.533 v(xcore.xrect.v2)=0.533
.nodeset v(xcore.xrect.xstage3.a)=0.533 v(xcore.xrect.xstage3.b)=0.8
.ic v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.317 v(xcore.xrect.v1)=0.317
.ic v(xcore.xrect.xstage2.a)=0.317 v(xcore.xrect.xstage2.b)=0.633 v(xcore.xrect.v2)=0.633
.ic v(xcore.xrect.xstage3.a)=0.633 v(xcore.xrect.xstage3.b)=0.95

.probe i(xcore,3)
.save v(vrail) v(pg) v(good) i(xcore:vrail)
.control
let failed = 0

* CODE SEARCH AT 27 C
* PG's rising threshold grows with the code, so the code is built bit by bit as the highest
* one that rises at or below 0.90 V, and then set against its neighbour. The code above it was
* swept already, so the neighbour's pass (weight 0) sweeps only code 0, where no code rose low
* enough. The last pass (weight -1) straps the chosen code for the rail sweeps.
option temp=27
let code = 0
let rise_low = 0
let rise_high = 10
let sweep = 1
foreach weight 8 4 2 1 0 -1
  let trying = code + $weight
  let sweep = 1
  if $weight eq 0
    let trying = 0
    let sweep = rise_low eq 0
  end
  if $weight lt 0
    if abs(rise_high - 0.9) < abs(rise_low - 0.9)
      let code = code + 1
    end
    echo "# searched: code $&code, rises $&rise_low V and $&rise_high V about 0.90 V"
    let trying = code
    let sweep = 0
  end
  foreach bit 0 1 2 3
    let bit_value = floor(trying / 2^$bit) - 2 * floor(trying / 2^($bit + 1))
    let strap = 1 + (1e12 - 1) * (1 - bit_value)
    alter rtrim{$bit}h = $&strap
    let strap = 1 + (1e12 - 1) * bit_value
    alter rtrim{$bit}l = $&strap
  end
  if sweep
    dc vsupply 0.55 1.25 0.002
    let pg_mid = v(pg) - 0.5 * v(vrail)
    let vrise = -1
    meas dc vrise find v(vrail) when pg_mid=0 rise=1
    if vrise < 0
      let failed = 1
    end
    if $weight eq 0
      let rise_low = vrise
    else
      if vrise le 0.9
        let code = trying
        let rise_low = vrise
      else
        let rise_high = vrise
      end
    end
    destroy all
  end
end

* RAIL SWEEPS AT THE CHOSEN CODE
* Each sweep runs down from a clamped rail, so that it starts from the reference's running state.
foreach temperature 0 70
  option temp=$temperature
  dc vsupply 1.4 0.8 -0.002
  let icore = i(xcore:vrail)
  let at_130 = -1
  let knee = -1
  let sweep_095 = -1
  meas dc sweep_095 find icore when v(vrail)=0.95
  meas dc at_130 find icore when v(vrail)=1.3
* The extracted core has no device names to probe, so the clamp's current is the core's
* rail current less the same sweep's current at 0.95 V, scaled with the rail.
  let iclamp = icore - sweep_095 * v(vrail) / 0.95
  meas dc knee find v(vrail) when iclamp=1e-6 fall=1
  if knee < 0
    let failed = 1
  end
  if sweep_095 < 0
    let failed = 1
  end
  if at_130 < 0
    let failed = 1
  end
* the sweep's figures as text, since destroy takes the sweep's vectors with it
  let i_130_ua = 1e6 * at_130
  set i_130_text = "$&i_130_ua"
  set knee_text = "$&knee"
  destroy all
* the hold at 0.95 V: the stages leave the .ic state and settle within about 2 us at ff and
* 70 C; the third microsecond is averaged, and GOOD high shows that the reference runs
  alter @vsupply[dc] = 0.95
  tran 50n 3u
  let at_095 = -1
  let good_end = 0
  meas tran at_095 avg i(xcore:vrail) from=2u to=3u
  meas tran good_end avg v(good) from=2u to=3u
  if good_end < 0.8
    echo "# the reference is not running in the hold at 0.95 V"
    let failed = 1
  end
  if at_095 < 0
    let failed = 1
  end
  if failed eq 0
    let i_095_ua = 1e6 * at_095
    echo "# at $temperature C"
    echo "i_095_ua = $&i_095_ua"
    echo "i_130_ua = $i_130_text"
    echo "vknee_v = $knee_text"
    echo "trim_code = $&code"
  else
    echo "# a measure failed, so no figure is printed at $temperature C"
  end
  destroy all
end
.endc
.end

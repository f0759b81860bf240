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

* Each stage is a cross-coupled latch with no RF, and DC would settle on its symmetric point,
* which draws 20 times the reverse current of the resolved state that any imbalance reaches
* in silicon. The operating point starts from the resolved state instead.
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.267 v(xcore.xrect.v1)=0.267
.nodeset v(xcore.xrect.xstage2.a)=0.267 v(xcore.xrect.xstage2.b)=0.533 v(xcore.xrect.v2)=0.533
.nodeset v(xcore.xrect.xstage3.a)=0.533 v(xcore.xrect.xstage3.b)=0.8

.probe i(xcore,3)
.save v(vrail) v(pg) i(xcore:vrail)
.control
let failed = 0

* CODE SEARCH AT 27 C
* PG's rising threshold grows with the code, so the code is built bit by bit as the highest
* one that rises at or below 0.90 V, and then set against its neighbour.
option temp=27
let code = 0
let rise_low = 0
let rise_high = 10
foreach weight 8 4 2 1
  let trying = code + $weight
  foreach bit 0 1 2 3
    let bit_value = floor(trying / 2^$bit) - 2 * floor(trying / 2^($bit + 1))
    let strap = 1 + (1e12 - 1) * (1 - bit_value)
    alter rtrim{$bit}h = $&strap
    let strap = 1 + (1e12 - 1) * bit_value
    alter rtrim{$bit}l = $&strap
  end
  dc vsupply 0.55 1.25 0.001
  let pg_mid = v(pg) - 0.5 * v(vrail)
  let vrise = -1
  meas dc vrise find v(vrail) when pg_mid=0 rise=1
  if vrise < 0
    let failed = 1
  end
  if vrise le 0.9
    let code = trying
    let rise_low = vrise
  else
    let rise_high = vrise
  end
  destroy all
end

* the neighbour not yet swept: code 0 if no code rose low enough, else the code above
let other = code + 1
if rise_low eq 0
  let other = 0
end
if other le 15
  foreach bit 0 1 2 3
    let bit_value = floor(other / 2^$bit) - 2 * floor(other / 2^($bit + 1))
    let strap = 1 + (1e12 - 1) * (1 - bit_value)
    alter rtrim{$bit}h = $&strap
    let strap = 1 + (1e12 - 1) * bit_value
    alter rtrim{$bit}l = $&strap
  end
  dc vsupply 0.55 1.25 0.001
  let pg_mid = v(pg) - 0.5 * v(vrail)
  let vrise = -1
  meas dc vrise find v(vrail) when pg_mid=0 rise=1
  if vrise < 0
    let failed = 1
  end
  if other eq 0
    let rise_low = vrise
  else
    let rise_high = vrise
  end
  destroy all
end
if abs(rise_high - 0.9) < abs(rise_low - 0.9)
  let code = code + 1
end
echo "# searched: code $&code, rises $&rise_low V and $&rise_high V about 0.90 V"

* RAIL SWEEPS AT THE CHOSEN CODE
  foreach bit 0 1 2 3
    let bit_value = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
    let strap = 1 + (1e12 - 1) * (1 - bit_value)
    alter rtrim{$bit}h = $&strap
    let strap = 1 + (1e12 - 1) * bit_value
    alter rtrim{$bit}l = $&strap
  end
* Each sweep runs down from a clamped rail, so that it starts from the reference's running state.
foreach temperature 0 70
  option temp=$temperature
  dc vsupply 1.4 0.8 -0.002
  let icore = i(xcore:vrail)
  let at_095 = -1
  let at_130 = -1
  let knee = -1
  meas dc at_095 find icore when v(vrail)=0.95
  meas dc at_130 find icore when v(vrail)=1.3
* The extracted core has no device names to probe, so the clamp's current is the core's
* rail current less its current at 0.95 V, scaled with the rail.
  let iclamp = icore - at_095 * v(vrail) / 0.95
  meas dc knee find v(vrail) when iclamp=1e-6 fall=1
  if knee < 0
    let failed = 1
  end
  if at_095 < 0
    let failed = 1
  end
  if at_130 < 0
    let failed = 1
  end
  if failed eq 0
    let i_095_ua = 1e6 * at_095
    let i_130_ua = 1e6 * at_130
    echo "# at $temperature C"
    echo "i_095_ua = $&i_095_ua"
    echo "i_130_ua = $&i_130_ua"
    echo "vknee_v = $&knee"
    echo "trim_code = $&code"
  else
    echo "# a measure failed, so no figure is printed at $temperature C"
  end
  destroy all
end
.endc
.end

limiter loop gain while clamping, fed through the rectifier's output resistance
* vprobe splits the rail between the core's pin (a) and the rest (b), and iprobe injects into b.
xcore 0 0 a ithr ilim good 0 0 0 b 0 core
xbias b ilim ithr icmp 0 bias
xpgood b ithr icmp 0 0 0 b pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f
vprobe a b dc 0 ac 0
iprobe 0 b dc 0 ac 0
cstore b 0 100p
rload b 0 1meg
.save v(b) v(feed) i(vprobe) @n.xcore.xlim.xmc.nsg13_lv_nmos[ids]

* FEED
* The rectifier at -10 dBm as its Thevenin equivalent at tt, as in limiter_step.sp. The clamp
* currents of 5 uA and 50 uA are reached by lowering the source.
vfeed feed 0 8.7
rfeed feed b 137k

* stage latches start resolved, as in clamp_iv
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.4 v(xcore.xrect.v1)=0.4
.nodeset v(xcore.xrect.xstage2.a)=0.4 v(xcore.xrect.xstage2.b)=0.8 v(xcore.xrect.v2)=0.8
.nodeset v(xcore.xrect.xstage3.a)=0.8 v(xcore.xrect.xstage3.b)=1.2

* The limiter's divider and its clamp both sit on the core's rail pin, so the loop closes
* through the rest of the rail: the return ratio at the pin is the core's admittance over that
* of the rest (C_store, the load and the feed resistance), read by the current injection.
.control
let vopen = 8.7
let worst = 360
let failed = 0
foreach store 100p 10n
  alter cstore = $store
  foreach target 5e-6 50e-6 0

    * source level where the clamp takes the target, or the open-circuit voltage
    alter vfeed dc = $&vopen
    if $target > 0
      dc vfeed 1.0 8.7 0.01
      let clamp = @n.xcore.xlim.xmc.nsg13_lv_nmos[ids]
      let level = -1
      meas dc level find v(feed) when clamp=$target rise=1
      if level < 0
        let failed = 1
      end
      alter vfeed dc = $&level
      destroy all
    end
    op
    let clamp = @n.xcore.xlim.xmc.nsg13_lv_nmos[ids]
    let rail = v(b)
    echo "# store $store: clamp $&clamp A at a rail of $&rail V"
    destroy all

    alter iprobe ac = 1
    ac dec 40 1 1g
    let into = -i(vprobe)
    let ratio = into / (1 - into)
    let gain = db(ratio)
    let phase = 180 / pi * cph(ratio)
    let crossing = -1
    meas ac crossing when gain=0 fall=last
    if crossing < 0
      let failed = 1
    end
    let at_crossing = 0
    meas ac at_crossing find phase at=crossing
    let margin = 180 + at_crossing
    if margin < worst
      let worst = margin
    end
    echo "# store $store: crossing $&crossing Hz, margin $&margin deg"
    alter iprobe ac = 0
    destroy all
  end
end
if failed eq 0
  echo "pm_deg = $&worst"
else
  echo "# a search or measure failed, so no figure is printed"
end
.endc
.end

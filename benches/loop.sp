limiter loop gain while clamping, Tian probe at the rail
* vprobe breaks the rail between the core's pin (a) and the rest (b), and iprobe injects into b.
xcore 0 0 a ithr ilim good 0 0 0 b 0 core
xbias b ilim ithr icmp 0 bias
xpgood b ithr icmp 0 0 0 b pg good 0 pgood
xcw_ilim ilim 0 cparasitic c=19f
cpg pg 0 10f
vprobe a b dc 0 ac 0
iprobe 0 b dc 0 ac 0
cstore b 0 100p
rload b 0 1meg

* Feed. The source sets the rail through a choke, so the operating point is solved with the
* rail held, as reliably as in clamp_iv, and its current is what the blocks sink there. Above
* 10 Hz the choke is open and the feed is 30 kohm to AC ground, the rectifier's output
* resistance at about -10 dBm.
vfeed feed 0 1.2
lfeed feed b 1meg
rfeed b feedac 30k
cfeed feedac 0 1

* stage latches start resolved, as in clamp_iv; the symmetric point has a negative
* incremental conductance that would enter the loop
.nodeset v(xcore.xrect.xstage1.a)=0 v(xcore.xrect.xstage1.b)=0.42 v(xcore.xrect.v1)=0.42
.nodeset v(xcore.xrect.xstage2.a)=0.42 v(xcore.xrect.xstage2.b)=0.84 v(xcore.xrect.v2)=0.84
.nodeset v(xcore.xrect.xstage3.a)=0.84 v(xcore.xrect.xstage3.b)=1.26

.control
set worst = 360
foreach store 100p 10n
  alter cstore = $store
  foreach target 50e-6 80e-6

    * rail where the blocks sink the target feed
    dc vfeed 1.0 1.45 0.002
    let sunk = -i(vfeed)
    meas dc rail_at when sunk=$target
    set rail_volts = "$&rail_at"
    alter vfeed dc = $rail_volts
    op
    let ifeed = -i(vfeed)
    let rail = v(b)
    echo "# store $store feed $target: rail $&rail V, feed $&ifeed A"

    * current injection, which the limiter's low output impedance suits; a voltage
    * injection gave the same margin where it crossed 0 dB at all
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 50 10 10g
    let into = -i(vprobe)
    let loop_i = into / (1 - into)
    let gain_i = db(loop_i)
    let phase_i = 180 / pi * cph(loop_i)
    meas ac cross_i when gain_i=0 fall=1
    meas ac at_i find phase_i at=cross_i
    let margin_i = 180 + at_i
    let previous = $worst
    if margin_i < previous
      set worst = "$&margin_i"
    end
    echo "# store $store feed $target: margin $&margin_i deg"
  end
end
echo "pm_deg = $worst"
.endc
.end

rectifier stage latch leaving its symmetric point with no RF
* The core with both RF pins at ground, its rail held at 1.0 V below the knee and the
* limiter biased as in the top level. Stage 1 is kicked and watched.
xcore 0 0 vrail vt ilim vrail 0 0 0 0 0 core
vrail vrail 0 1.0
vt vt 0 0.358
iref ilim 0 10n

* a 1 fC kick that moves the two nodes a few millivolts apart
ikick_a 0 xcore.xrect.xstage1.a pulse(0 1u 1n 0.1n 0.1n 1n)
ikick_b xcore.xrect.xstage1.b 0 pulse(0 1u 1n 0.1n 0.1n 1n)

.tran 1n 20u 0 5n
.control
* leaving the symmetric point: from 10 mV of imbalance to 100 mV, where the shoot-through
* current of the symmetric point has fallen by more than a decade
run
let d = v(xcore.xrect.xstage1.a) - v(xcore.xrect.xstage1.b)
meas tran t10 when d=0.01
meas tran t100 when d=0.1
meas tran dfinal find d at=20u
let d90 = 0.9 * dfinal
meas tran t90 when d=$&d90
let resolve_us = 1e6 * (t100 - t10)
let settle_us = 1e6 * (t90 - t10)
echo "resolve_us = $&resolve_us"
echo "settle_us = $&settle_us"
.endc
.end

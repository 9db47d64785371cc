* Dawlet tap isolation
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* rfin shorted, rfout driven
Rsh  rfin 0 1e-3
Vp2  rfd  0 dc 0 ac 1
Rp2  rfd  rfout 50
Rtg  tin  0 50
.include meter.inc
* test mode, input tap
Ven  en_s  0 dc {vdd}
Ren  en_s  en 1k
Vtm  tm_s  0 dc {vdd}
Rtm  tm_s  tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

.control
save v(rfout) v(xcore.xdet.fg)
ac lin 1 2.44G 2.44G
* rfout over leak at fg
let isolation_db = -db(v(xcore.xdet.fg)/v(rfout))
print isolation_db
.endc
.end

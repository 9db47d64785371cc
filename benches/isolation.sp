* Dawlet tap isolation (design review R2): in test mode with the input tap chosen, rfout driven alone and
* rfin shorted, 20 log of rfout over its leak onto the detector's follower gate (xdet/fg, labelled in the
* core's top cell). A deck of its own, not a last run of the testmode bench (the architecture's table
* lists isolation_db there): the own row testmode_isolation and the layout fault that aims at it (rfout
* laid beside the input tap, tests/faults/rfout_over_input_tap.patch) then rerun in seconds rather than
* minutes (signoff's notes: aim faults at short benches). The operating point is the test mode's with the tone off, the
* state in which the input tap is read.
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* rfin shorted to vss; rfout driven through 50 ohm; tin terminated in the tester's 50 ohm.
Rsh  rfin 0 1e-3
Vp2  rfd  0 dc 0 ac 1
Rp2  rfd  rfout 50
Rtg  tin  0 50
.include meter.inc
* Control pins through 1 kohm: enabled, test mode, the input tap (tap low).
Ven  en_s  0 dc {vdd}
Ren  en_s  en 1k
Vtm  tm_s  0 dc {vdd}
Rtm  tm_s  tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

.control
save v(rfout) v(xcore.xdet.fg)
ac lin 1 2.44G 2.44G
let isolation_db = -db(v(xcore.xdet.fg)/v(rfout))
print isolation_db
.endc
.end

* Dawlet S-parameters, 0.1 to 10 GHz, amplifier mode (en=1, tm=0, tap=0): test circuits attached and off
.include common.inc

Xdut rfin rfout tin vdet vdetref en tm tap iref vdd 0 dawlet

* RF ports, 50 ohm; tin terminated in the tester's 50 ohm; vdet and vdetref into the tester's meter.
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Rtin tin 0 50
Rmdet vdet 0 10meg
Cmdet vdet 0 20p
Rmref vdetref 0 10meg
Cmref vdetref 0 20p

* Control pins through 1 kohm from static CMOS levels.
Ven en_s 0 dc {vdd}
Ren en_s en 1k
Vtm tm_s 0 dc 0
Rtm tm_s tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

.csparam Rbase=50
.control
sp lin 991 0.1G 10G
wrs2p dawlet.s2p
.endc
.end

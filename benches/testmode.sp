* Dawlet test mode: S21 and S11 at 2.44 GHz in amplifier mode, then one test-mode transient per tap
* (source off, lower level, upper level 6 dB higher), then the tap isolation; post: tools/testproc.py --bench.
* Test condition (architecture, test-mode error): rfin and rfout terminated in 50 ohm, tin driven by the
* tester through 50 ohm, vdet and vdetref into the tester's meter (10 Mohm with 20 pF). Each reading is the
* mean of vdet - vdetref over whole RF cycles after more than 10 filter time constants, reltol 1e-6 (R3).
* The deck writes, in its working folder: testmode_sp.txt (S21, S11 at 2.44 GHz, amplifier mode),
* testmode_readings.txt (the six tester readings, volts), testmode_aux.txt (injected levels and isolation).
.include common.inc

Xdut rfin rfout tin vdet vdetref en tm tap iref vdd 0 dawlet

* RF ports, 50 ohm (the port sources are 50 ohm terminations in the transients too).
Vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* rfin's short to vss for the isolation run only (1 Tohm, open, otherwise).
Rsh rfin 0 1e12

* The tester's tone on tin, through 50 ohm: two equal 2.44 GHz tones in series, the second starting a whole
* number of cycles after the first, so that they add in phase: off, then ainj, then 2 ainj (6 dB) of EMF.
* A segment is nseg cycles (about 160 ns): 10 time constants of the filter (12 ns) plus a read window of
* nwin cycles at its end.
.param f0=2.44e9 nseg=390 nwin=96 ainj=0.16
Vtlo tlo 0   dc 0 sin(0 {ainj} {f0} {nseg/f0})
Vtup tup tlo dc 0 sin(0 {ainj} {f0} {2*nseg/f0})
Rtg  tup tin 50

* The tester's meter on vdet and vdetref.
Rmdet vdet 0 10meg
Cmdet vdet 0 20p
Rmref vdetref 0 10meg
Cmref vdetref 0 20p

* Control pins through 1 kohm from static CMOS levels; tm and tap are set per run below.
Ven  en_s  0 dc {vdd}
Ren  en_s  en 1k
Vtm  tm_s  0 dc 0
Rtm  tm_s  tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

.csparam f0c={f0} nsegc={nseg} nwinc={nwin}
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.csparam Rbase=50
.control
* The sign-off tool's own options come after the deck's lines: set the tolerances again here.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear
op
let vddc = v(vsup)
* ---- Amplifier mode (en=1, tm=0): S-parameters at 2.44 GHz.
sp lin 1 2.44G 2.44G
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
print s21_re s21_im s11_re s11_im > testmode_sp.txt
* ---- Test mode: windows [k nseg - nwin, k nseg] cycles, k = 1 (off), 2 (lower), 3 (upper).
let tc = 1/f0c
let tstop = 3*nsegc*tc
let w1a = (nsegc - nwinc)*tc
let w1b = nsegc*tc
let w2a = (2*nsegc - nwinc)*tc
let w2b = 2*nsegc*tc
let w3a = (3*nsegc - nwinc)*tc
let w3b = 3*nsegc*tc
alter vtm dc = vddc
* Input tap (tap=0).
alter vtap dc = 0
tran 2p $&tstop 0 8p
let vd = v(vdet) - v(vdetref)
let fs = v(rfin)*sin(2*pi*f0c*time)
let fc = v(rfin)*cos(2*pi*f0c*time)
meas tran in_off avg vd from=$&w1a to=$&w1b
meas tran in_lo  avg vd from=$&w2a to=$&w2b
meas tran in_up  avg vd from=$&w3a to=$&w3b
meas tran qs_lo  avg fs from=$&w2a to=$&w2b
meas tran qc_lo  avg fc from=$&w2a to=$&w2b
meas tran qs_up  avg fs from=$&w3a to=$&w3b
meas tran qc_up  avg fc from=$&w3a to=$&w3b
let rfin_lo_in = 2*sqrt(qs_lo^2 + qc_lo^2)
let rfin_up_in = 2*sqrt(qs_up^2 + qc_up^2)
print in_off in_lo in_up > testmode_readings.txt
print rfin_lo_in rfin_up_in > testmode_aux.txt
* Output tap (tap=1).
alter vtap dc = vddc
tran 2p $&tstop 0 8p
let vd = v(vdet) - v(vdetref)
let fs = v(rfin)*sin(2*pi*f0c*time)
let fc = v(rfin)*cos(2*pi*f0c*time)
let gs = v(rfout)*sin(2*pi*f0c*time)
let gc = v(rfout)*cos(2*pi*f0c*time)
meas tran out_off avg vd from=$&w1a to=$&w1b
meas tran out_lo  avg vd from=$&w2a to=$&w2b
meas tran out_up  avg vd from=$&w3a to=$&w3b
meas tran qs_lo  avg fs from=$&w2a to=$&w2b
meas tran qc_lo  avg fc from=$&w2a to=$&w2b
meas tran qs_up  avg fs from=$&w3a to=$&w3b
meas tran qc_up  avg fc from=$&w3a to=$&w3b
meas tran ps_up  avg gs from=$&w3a to=$&w3b
meas tran pc_up  avg gc from=$&w3a to=$&w3b
let rfin_lo_out = 2*sqrt(qs_lo^2 + qc_lo^2)
let rfin_up_out = 2*sqrt(qs_up^2 + qc_up^2)
let rfout_up_out = 2*sqrt(ps_up^2 + pc_up^2)
print out_off out_lo out_up >> testmode_readings.txt
print rfin_lo_out rfin_up_out rfout_up_out >> testmode_aux.txt
* ---- Isolation: input tap chosen, rfin shorted, rfout driven alone through its port.
alter vtap dc = 0
alter rsh = 1e-3
alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 1 2.44G 2.44G
let iso_re = real(v(xdut.xcore.xdet.fg)/v(rfout))
let iso_im = imag(v(xdut.xcore.xdet.fg)/v(rfout))
print iso_re iso_im >> testmode_aux.txt
.endc
.end

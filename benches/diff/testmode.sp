* Dawlet differential test mode readings
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 vssls dawlet_diff_offcore
* vssls bond wire
Lls vssls 0 0.5n

* RF PORTS
* 50 ohm throughout
Vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
Vp3 rfout_p 0 dc 0 ac 0 portnum 3 z0 50
Vp4 rfout_n 0 dc 0 ac 0 portnum 4 z0 50

* TESTER'S TONE
* Tones in series, each starting on a whole cycle: off, ainj, 2 ainj (6 dB), then cancelled, off again.
* The tester reads 400-cycle windows 1024 times (tools/testproc.py): a settled level reads the same
* over 40 cycles once, since transient devices are silent. Windows: off, lower, upper, off.
.param f0=2.44e9 nlead=10 nset=300 nwin=40 ainj=0.25
.param t1c={nlead+nwin} t2c={nlead+2*nwin+nset} t3c={nlead+3*nwin+2*nset} t4c={nlead+4*nwin+3*nset}
Vtlo tlo 0   dc 0 sin(0 {ainj} {f0} {t1c/f0})
Vtup tup tlo dc 0 sin(0 {ainj} {f0} {t2c/f0})
Vtof tof tup dc 0 sin(0 {-2*ainj} {f0} {t3c/f0})
* BALUN
* ainj a side, in antiphase; the n side's sign is turned for the common-mode run
Etp tgp 0 tof 0 1
Etn tgn 0 tof 0 -1
Rtgp tgp tin_p 50
Rtgn tgn tin_n 50

.include ../meter.inc

* tm, tap set per run
Ven  en_s  0 dc {vdd}
Ren  en_s  en 1k
Vtm  tm_s  0 dc 0
Rtm  tm_s  tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

* times for .control, const plot
.csparam vddc={vdd}
.csparam fc0={f0}
.csparam tstop={t4c/f0} tcm={t2c/f0} t1s={t1c/f0} aup={2*ainj}
.csparam w1a={nlead/f0} w1m={(nlead+nwin/2)/f0} w1b={t1c/f0}
.csparam w2a={(t2c-nwin)/f0} w2m={(t2c-nwin/2)/f0} w2b={t2c/f0}
.csparam w3a={(t3c-nwin)/f0} w3m={(t3c-nwin/2)/f0} w3b={t3c/f0}
.csparam w4a={(t4c-nwin)/f0} w4m={(t4c-nwin/2)/f0} w4b={t4c/f0}
.csparam t2s={t2c/f0} tsetns={1e9*nset/f0}
* uV readings need reltol 1e-6
* trtol=100 leaves the step to the 20 ps limit: at reltol 1e-6 the truncation estimate halves it.
.option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100

.control
set num_threads=1
* AMPLIFIER MODE
* sparam bench's tolerances: at reltol 1e-6 some ss_cold mismatch samples need the transient fallback
option reltol=1e-4 vntol=1e-6 abstol=1e-12
sp lin 1 2.44G 2.44G
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let sdd11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let sdd21_re = real(sdd21)
let sdd21_im = imag(sdd21)
let sdd11_re = real(sdd11)
let sdd11_im = imag(sdd11)
let sdd11_db = db(sdd11)
* for tools/testproc.py
print sdd21_re sdd21_im sdd11_re sdd11_im > testmode_sp.txt
print sdd11_db
* INPUT TAPS
* Tolerances set again: signoff's own options come after the deck's.
option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100
alter vtm dc = $&vddc
alter vtap dc = 0
save v(vdet) v(vdetref) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) i(vsup)
tran 2p $&tstop 0 20p
let vd = v(vdet) - v(vdetref)
let fs = (v(rfin_p) - v(rfin_n))*sin(2*pi*fc0*time)
let fc = (v(rfin_p) - v(rfin_n))*cos(2*pi*fc0*time)
meas tran in_off avg vd from=$&w1a to=$&w1b
meas tran in_lo  avg vd from=$&w2a to=$&w2b
meas tran in_up  avg vd from=$&w3a to=$&w3b
meas tran in_off2 avg vd from=$&w4a to=$&w4b
meas tran in_off1h avg vd from=$&w1a to=$&w1m
meas tran in_off2h avg vd from=$&w1m to=$&w1b
meas tran in_lo1 avg vd from=$&w2a to=$&w2m
meas tran in_lo2 avg vd from=$&w2m to=$&w2b
meas tran in_up1 avg vd from=$&w3a to=$&w3m
meas tran in_up2 avg vd from=$&w3m to=$&w3b
meas tran in_of1 avg vd from=$&w4a to=$&w4m
meas tran in_of2 avg vd from=$&w4m to=$&w4b
* test-mode supply current
meas tran isup_in avg i(vsup) from=$&w1a to=$&w1b
let isup_tm_in_ma = -isup_in*1e3
print isup_tm_in_ma
* differential rfin at both levels
meas tran ri_slo avg fs from=$&w2a to=$&w2b
meas tran ri_clo avg fc from=$&w2a to=$&w2b
meas tran ri_sup avg fs from=$&w3a to=$&w3b
meas tran ri_cup avg fc from=$&w3a to=$&w3b
let rfin_lo = 2*sqrt(ri_slo^2 + ri_clo^2)
let rfin_up = 2*sqrt(ri_sup^2 + ri_cup^2)
let injection_compression_db = 20*log10(2*rfin_lo/rfin_up)
* settle: largest half-window change
let d1 = abs(in_off2h - in_off1h)
let d2 = abs(in_lo2 - in_lo1)
let d3 = abs(in_up2 - in_up1)
let d4 = abs(in_of2 - in_of1)
let d3 = (d3 + d4 + abs(d3 - d4))/2
let d12 = (d1 + d2 + abs(d1 - d2))/2
let settle_in = (d12 + d3 + abs(d12 - d3))/2
set settle_in = $&settle_in
set step_dm = $&in_up
set off_dm = $&in_off
print in_off in_lo in_up in_off2 > testmode_readings.txt
print rfin_lo rfin_up injection_compression_db
* OUTPUT TAPS
* After a transient the next operating point kept the coupled load's state (drains near 0 V): reset first.
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100
alter vtm dc = $&vddc
alter vtap dc = $&vddc
tran 2p $&tstop 0 20p
let vd = v(vdet) - v(vdetref)
let gs = (v(rfout_p) - v(rfout_n))*sin(2*pi*fc0*time)
let gc = (v(rfout_p) - v(rfout_n))*cos(2*pi*fc0*time)
meas tran out_off avg vd from=$&w1a to=$&w1b
meas tran out_lo  avg vd from=$&w2a to=$&w2b
meas tran out_up  avg vd from=$&w3a to=$&w3b
meas tran out_off2 avg vd from=$&w4a to=$&w4b
meas tran out_off1h avg vd from=$&w1a to=$&w1m
meas tran out_off2h avg vd from=$&w1m to=$&w1b
meas tran out_lo1 avg vd from=$&w2a to=$&w2m
meas tran out_lo2 avg vd from=$&w2m to=$&w2b
meas tran out_up1 avg vd from=$&w3a to=$&w3m
meas tran out_up2 avg vd from=$&w3m to=$&w3b
meas tran out_of1 avg vd from=$&w4a to=$&w4m
meas tran out_of2 avg vd from=$&w4m to=$&w4b
meas tran isup_out avg i(vsup) from=$&w1a to=$&w1b
let isup_tm_out_ma = -isup_out*1e3
print isup_tm_out_ma
meas tran ro_slo avg gs from=$&w2a to=$&w2b
meas tran ro_clo avg gc from=$&w2a to=$&w2b
meas tran ro_sup avg gs from=$&w3a to=$&w3b
meas tran ro_cup avg gc from=$&w3a to=$&w3b
let rfout_lo = 2*sqrt(ro_slo^2 + ro_clo^2)
let rfout_up = 2*sqrt(ro_sup^2 + ro_cup^2)
let amp_compression_db = 20*log10(2*rfout_lo/rfout_up)
* tau at 63 %
let v63 = out_lo + (1 - exp(-1))*(out_up - out_lo)
meas tran t63 when vd=$&v63 td=$&t2s rise=1
let tau_ns = (t63 - t2s)*1e9
let settle_taus = tsetns/tau_ns
let d1 = abs(out_off2h - out_off1h)
let d2 = abs(out_lo2 - out_lo1)
let d3 = abs(out_up2 - out_up1)
let d4 = abs(out_of2 - out_of1)
let d3 = (d3 + d4 + abs(d3 - d4))/2
let d12 = (d1 + d2 + abs(d1 - d2))/2
let d123 = (d12 + d3 + abs(d12 - d3))/2
let settle_uv = 1e6*(d123 + $settle_in + abs(d123 - $settle_in))/2
print out_off out_lo out_up out_off2 >> testmode_readings.txt
print rfout_lo rfout_up amp_compression_db tau_ns settle_taus settle_uv
* COMMON-MODE INJECTION
* input taps, both sides in phase, the upper level from the first level's start
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-13 method=trap trtol=100
alter vtm dc = $&vddc
alter etn gain = 1
alter @vtlo[sin] = [ 0 $&aup $&fc0 $&t1s ]
alter @vtup[sin] = [ 0 0 $&fc0 $&t1s ]
tran 2p $&tcm 0 20p
let vd = v(vdet) - v(vdetref)
meas tran cm_off avg vd from=$&w1a to=$&w1b
meas tran cm_up  avg vd from=$&w2a to=$&w2b
let cm_step_ratio = (cm_up - cm_off)/($step_dm - $off_dm)
print cm_step_ratio
* READING NOISE
* Sparse: KLU breaks .noise. Each tap's density of vdet - vdetref, for tools/testproc.py --noise.
option sparse
save all
alter vtm dc = $&vddc
alter vtap dc = 0
noise v(vdet,vdetref) vp1 dec 20 10 3G
setplot previous
wrdata testmode_noise_in.txt onoise_spectrum
alter vtap dc = $&vddc
noise v(vdet,vdetref) vp1 dec 20 10 3G
setplot previous
wrdata testmode_noise_out.txt onoise_spectrum
.endc
.end

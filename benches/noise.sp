* Dawlet noise figure
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* 50 ohm at 290 K
* ngspice 45 reads a resistor's temp 27 K high: temp=-10.15 gives 290 K.
Vs vs 0 dc 0 ac 1
Rs vs rfin 50 temp=-10.15
* noiseless load: two-port NF
Rl rfout 0 50 noisy=0
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

* calibration: source resistor alone
Vcal vcal 0 dc 0 ac 1
Rcal vcal cal 50 temp=-10.15
Rlcal cal 0 50 noisy=0

.control
* Sparse: KLU breaks .noise
option sparse
noise v(rfout) Vs lin 9 2.40G 2.48G
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata nf_db.txt nf_db
let nf_band_db = vecmax(nf_db)
let nf_typ_db = nf_db[4]
print nf_band_db nf_typ_db
noise v(cal) Vcal lin 3 2.40G 2.48G
setplot noise3
let src_temp_k = vecmax(inoise_spectrum^2/(4*1.380649e-23*50))
print src_temp_k
.endc
.end

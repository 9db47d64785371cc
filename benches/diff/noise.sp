* Dawlet differential noise figure, 100 ohm balanced source
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 0 dawlet_diff_offcore

* BALUN AND SOURCE
* ideal balun, +1/2 and -1/2: the EMF across the pair is vs
Vs vs 0 dc 0 ac 1
Ebp bp 0 vs 0 0.5
Ebn bn 0 vs 0 -0.5
* 50 ohm a side at 290 K
* ngspice 45 reads a resistor's temp 27 K high: temp=-10.15 gives 290 K.
Rsp bp rfin_p 50 temp=-10.15
Rsn bn rfin_n 50 temp=-10.15
* noiseless loads: two-port NF
Rlp rfout_p 0 50 noisy=0
Rln rfout_n 0 50 noisy=0
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

* CALIBRATION
* source pair alone
Vcal vcal 0 dc 0 ac 1
Ecp cp 0 vcal 0 0.5
Ecn cn 0 vcal 0 -0.5
Rcp cp calp 50 temp=-10.15
Rcn cn caln 50 temp=-10.15
Rlcp calp 0 50 noisy=0
Rlcn caln 0 50 noisy=0

.control
* Sparse: KLU breaks .noise
option sparse
noise v(rfout_p,rfout_n) Vs lin 9 2.40G 2.48G
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
wrdata nf_db.txt nf_db
let nf_band_db = vecmax(nf_db)
let nf_typ_db = nf_db[4]
print nf_band_db nf_typ_db
noise v(calp,caln) Vcal lin 3 2.40G 2.48G
setplot noise3
let src_temp_k = vecmax(inoise_spectrum^2/(4*1.380649e-23*100))
print src_temp_k
.endc
.end

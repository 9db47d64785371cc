* Dawlet differential spiral models: S-parameters, noise
* tt sheet resistance, by hand
.param tm2_rsh=0.011 tm1_rsh=0.018
.csparam Rbase=50

* models from make models
.include ../../build/models/ldd.sp
.include ../../build/models/lgd.sp
.include ../../build/models/lsd.sp

* SPIRALS AS TWO-PORTS
* load between its ends, tap grounded
Vld1 ld_a 0 dc 0 ac 1 portnum 1 z0 50
Vld2 ld_b 0 dc 0 ac 0 portnum 2 z0 50
Vlg1 lg_a 0 dc 0 ac 0 portnum 3 z0 50
Vlg2 lg_b 0 dc 0 ac 0 portnum 4 z0 50
Vls1 ls_a 0 dc 0 ac 0 portnum 5 z0 50
Vls2 ls_b 0 dc 0 ac 0 portnum 6 z0 50
Xld ld_a ld_b 0 0 spiral_ldd
Xlg lg_a lg_b 0 spiral_lgd
Xls ls_a ls_b 0 spiral_lsd

* NOISE COPIES
* load driven across its ends, tap grounded
Inld nldb nld dc 0 ac 1
Xnld nld nldb 0 0 spiral_ldd
* b grounded, driven at a
Inlg 0 nlg dc 0 ac 1
Xnlg nlg 0 0 spiral_lgd
Inls 0 nls dc 0 ac 1
Xnls nls 0 0 spiral_lsd
* reference: lone resistor
Inref 0 nref dc 0 ac 1
Rref nref 0 1k
* thermometer through tc1, not temper
Ith 0 nth dc 1m
Rth nth 0 1k tc1=1e-3

* Up to 100 GHz, so that every self-resonance is crossed; 10 MHz steps fall on 2.44 GHz.
.sp lin 9991 0.1G 100G

.control
set num_threads=1
run
* wrs2p writes ports 1 and 2 only: each pair is copied into a plot of its own.
set spp = $curplot
wrs2p ld.s2p
setplot new
let frequency = {$spp}.frequency
let S_1_1 = {$spp}.S_3_3
let S_2_1 = {$spp}.S_4_3
let S_1_2 = {$spp}.S_3_4
let S_2_2 = {$spp}.S_4_4
setscale frequency
wrs2p lg.s2p
setplot new
let frequency = {$spp}.frequency
let S_1_1 = {$spp}.S_5_5
let S_2_1 = {$spp}.S_6_5
let S_1_2 = {$spp}.S_5_6
let S_2_2 = {$spp}.S_6_6
setscale frequency
wrs2p ls.s2p
* NOISE TEMPERATURES
op
let temp_k = 273.15 + 27 + (v(nth) - 1)/1e-3
set tk = $&temp_k
ac lin 1 2.44G 2.44G
let rz = real(v(nld) - v(nldb))
set rzld = $&rz
let rz = real(v(nlg))
set rzlg = $&rz
let rz = real(v(nls))
set rzls = $&rz
* Sparse: KLU breaks .noise
option sparse
* T_n = S_v/(4k Re Z)
noise v(nld,nldb) Inld lin 1 2.44G 2.44G
let ld_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzld)
set tnld = $&ld_tn_k
noise v(nlg) Inlg lin 1 2.44G 2.44G
let lg_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzlg)
set tnlg = $&lg_tn_k
noise v(nls) Inls lin 1 2.44G 2.44G
let ls_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzls)
set tnls = $&ls_tn_k
noise v(nref) Inref lin 1 2.44G 2.44G
let ref_tn_k = onoise_spectrum^2/(4*1.380649e-23*1000)
let temp_k = $tk
let ld_tn_k = $tnld
let lg_tn_k = $tnlg
let ls_tn_k = $tnls
let ld_tn_ratio = ld_tn_k/temp_k
let lg_tn_ratio = lg_tn_k/temp_k
let ls_tn_ratio = ls_tn_k/temp_k
let ref_tn_ratio = ref_tn_k/temp_k
print temp_k ld_tn_k lg_tn_k ls_tn_k ref_tn_k
print ld_tn_ratio lg_tn_ratio ls_tn_ratio ref_tn_ratio
.endc
.end

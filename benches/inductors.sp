Dawlet inductors bench: S-parameters of the Lg, Ls and Ld 2-pi models, 0.1 to 100 GHz, and their noise
* Each spiral is a two-port between 50 Ohm ports (a: port 1, b: port 2), its sub node grounded;
* the three are uncoupled, so the 6-port sweep holds each one's 2-port S-parameters exactly.
* Writes lg.s2p, ls.s2p, ld.s2p into the working folder; the post script
*   python3 tools/extract.py --bench      (reads them from $SIGNOFF_DIR, default: .)
* prints lg_l_nh, lg_l_f0_nh, lg_q, lg_srf_ghz and the same for ls and ld.
* Sweep: 10 MHz steps, so that 2.44 GHz and 0.5 to 1 GHz fall on points; up to 100 GHz so that
* every self-resonance (Ls's near 52 GHz in the lumped model) is crossed: extract.py --bench
* fails on a spiral whose resonance the sweep misses.
*
* Noise (design review R13): each model's resistors must make the noise of their own temperature.
* A second copy of each spiral, b and sub grounded, is driven at a by a 1 A AC current source:
* ac gives Z = v(a) at 2.44 GHz, .noise (Sparse solver: KLU breaks .noise) the open-circuit noise
* voltage S_v at a. The one-port noise temperature is T_n = S_v/(4 k Re Z); a passive network at one
* temperature gives exactly that temperature. The deck prints
*   temp_k           the circuit temperature, read through a resistor's tc1 (R = 1 + 1e-3 (T - 27)
*                    kOhm at 1 mA: no temper), in K
*   lg_tn_k ...      T_n of each spiral, and lg_tn_ratio = T_n/temp_k (1 when every resistor is noisy)
*   ref_tn_ratio     the second method: a lone 1 kOhm resistor's S_v/(4 k R) over temp_k
* The .include lines are relative to this file's folder (as the sign-off tool inlines them).
* By hand after `make models`, in a scratch folder (the .s2p files land in the working folder):
*   ngspice -b ROOT/benches/inductors.sp && python3 ROOT/tools/extract.py --bench
* Typical sheet resistances for running by hand; the sign-off corner sets its own after these.
* ngspice runs at 27 C unless the corner sets the temperature (.temp 85 / -40 by hand).
.param tm2_rsh=0.011 tm1_rsh=0.018
.csparam Rbase=50

* the models, written by `make models` (tools/spiral.py from tools/geometry.toml)
.include ../build/models/lg.sp
.include ../build/models/ls.sp
.include ../build/models/ld.sp

Vlg1 lg_a 0 dc 0 ac 1 portnum 1 z0 50
Vlg2 lg_b 0 dc 0 ac 0 portnum 2 z0 50
Vls1 ls_a 0 dc 0 ac 0 portnum 3 z0 50
Vls2 ls_b 0 dc 0 ac 0 portnum 4 z0 50
Vld1 ld_a 0 dc 0 ac 0 portnum 5 z0 50
Vld2 ld_b 0 dc 0 ac 0 portnum 6 z0 50
Xlg lg_a lg_b 0 spiral_lg
Xls ls_a ls_b 0 spiral_ls
Xld ld_a ld_b 0 spiral_ld

* Noise copies: port 2 (b) shorted, driven at a by 1 A (the AC sources play no part in .sp).
Inlg 0 nlg dc 0 ac 1
Xnlg nlg 0 0 spiral_lg
Inls 0 nls dc 0 ac 1
Xnls nls 0 0 spiral_ls
Inld 0 nld dc 0 ac 1
Xnld nld 0 0 spiral_ld
* the second method: a lone resistor (no tc), 4 k T R
Inref 0 nref dc 0 ac 1
Rref nref 0 1k
* the thermometer: 1 mA through 1 kOhm with tc1 = 1e-3/K, v = 1 + 1e-3 (T - tnom), tnom 27 C
Ith 0 nth dc 1m
Rth nth 0 1k tc1=1e-3

.sp lin 9991 0.1G 100G

.control
set num_threads=1
run
* wrs2p writes ports 1 and 2 of the current plot: copy each pair into a plot of its own
set spp = $curplot
wrs2p lg.s2p
setplot new
let frequency = {$spp}.frequency
let S_1_1 = {$spp}.S_3_3
let S_2_1 = {$spp}.S_4_3
let S_1_2 = {$spp}.S_3_4
let S_2_2 = {$spp}.S_4_4
setscale frequency
wrs2p ls.s2p
setplot new
let frequency = {$spp}.frequency
let S_1_1 = {$spp}.S_5_5
let S_2_1 = {$spp}.S_6_5
let S_1_2 = {$spp}.S_5_6
let S_2_2 = {$spp}.S_6_6
setscale frequency
wrs2p ld.s2p
* ---- noise temperatures at 2.44 GHz (R13)
op
let temp_k = 273.15 + 27 + (v(nth) - 1)/1e-3
set tk = $&temp_k
ac lin 1 2.44G 2.44G
let rz = real(v(nlg))
set rzlg = $&rz
let rz = real(v(nls))
set rzls = $&rz
let rz = real(v(nld))
set rzld = $&rz
option sparse
noise v(nlg) Inlg lin 1 2.44G 2.44G
let lg_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzlg)
set tnlg = $&lg_tn_k
noise v(nls) Inls lin 1 2.44G 2.44G
let ls_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzls)
set tnls = $&ls_tn_k
noise v(nld) Inld lin 1 2.44G 2.44G
let ld_tn_k = onoise_spectrum^2/(4*1.380649e-23*$rzld)
set tnld = $&ld_tn_k
noise v(nref) Inref lin 1 2.44G 2.44G
let ref_tn_k = onoise_spectrum^2/(4*1.380649e-23*1000)
let temp_k = $tk
let lg_tn_k = $tnlg
let ls_tn_k = $tnls
let ld_tn_k = $tnld
let lg_tn_ratio = lg_tn_k/temp_k
let ls_tn_ratio = ls_tn_k/temp_k
let ld_tn_ratio = ld_tn_k/temp_k
let ref_tn_ratio = ref_tn_k/temp_k
print temp_k lg_tn_k ls_tn_k ld_tn_k ref_tn_k
print lg_tn_ratio ls_tn_ratio ld_tn_ratio ref_tn_ratio
.endc
.end

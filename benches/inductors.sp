Dawlet inductors bench: S-parameters of the Lg, Ls and Ld 2-pi models, 0.1 to 100 GHz
* Each spiral is a two-port between 50 Ohm ports (a: port 1, b: port 2), its sub node grounded;
* the three are uncoupled, so the 6-port sweep holds each one's 2-port S-parameters exactly.
* Writes lg.s2p, ls.s2p, ld.s2p into the working folder; the post script
*   python3 tools/extract.py --bench      (reads them from $SIGNOFF_DIR, default: .)
* prints lg_l_nh, lg_l_f0_nh, lg_q, lg_srf_ghz and the same for ls and ld.
* Sweep: 10 MHz steps, so that 2.44 GHz and 0.5 to 1 GHz fall on points; up to 100 GHz so that
* every self-resonance (Ls's near 50 GHz in the lumped model) is crossed: extract.py --bench
* fails on a spiral whose resonance the sweep misses.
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

.sp lin 9991 0.1G 100G

.control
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
.endc
.end

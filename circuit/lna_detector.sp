* lna_detector: the test-mode gain detector of Dawlet. Two equal cmim taps, on rfin and on rfout, each
* series-shunt-series switched (design review R2); the chosen tap reaches one NMOS source follower whose
* source is RF-grounded by a cmim (R3), so that its source rises by about v^2/(4 Veff) for v of RF at its
* gate (Veff about 0.13 V here); an rppd-cmim low-pass takes that to vdet. A matched follower with no RF
* sets vdetref, and the tester reads vdet - vdetref (R3). Both followers' sinks are mirrored from nbias and
* switched by en and tm (R11, R18).
* Modes: en=0 (power-down) or tm=0 (amplifier): both taps isolated (series switches open, middle node shunted
* to the quiet supply vdl), followers, sinks and the gate-bias divider off, no current: every test-mode leg is
* gated by en as well as tm (design review R18). en=1 tm=1 tap=0: input tap chosen; en=1 tm=1 tap=1: output
* tap. Floating tm and tap are held low by weak pulls here (R19): amplifier mode and the input tap.
* Test mode draws about 0.39 mA (two followers at 0.18 mA and the divider; tt).
* Measured on 2026-12-25 (testmode bench and hand runs at tt): 73 dB from rfout to the follower's gate
* with the input tap chosen (R2), the taps' transfers to the gate 0.676 and 0.679, time constant 10.7 ns.
* Only the tap switches differ between the two taps, so the follower, the coupling capacitor and the filter
* are common to both readings and drop out of their ratio: only taps and tap switches need matching, and
* they are separate instances (m= copies share one mismatch draw).
* rfin, rfout: the amplifier's input pad node and its 50 ohm output; vdet, vdetref: to the tester's meter
* (10 Mohm with 20 pF); en, tm, tap: CMOS mode pins; nbias: the bias mirror node (M1 replica's gate at 100 uA).
* Junction areas from fingers, the kit's formulas (sg13g2_moslv_mod.lib), z1 = 0.34 um, z2 = 0.38 um:
*   ng odd:  as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   ng even: as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2+(ng-2)/2) + 2*z1 + (ng-2)/2*z2),
*            pd = (wf + z2)*ng.
.subckt lna_detector rfin rfout vdet vdetref en tm tap nbias vdd vss

* ---- Weak pulls on tm and tap (R19): 0.15 um by 60 um with the gate at vdd, 0.23 to 0.69 uA from a driver
* holding the pin high (ss, 85 C, 1.08 V to ff, -40 C, 1.32 V; dc runs of 2026-12-25); floating, the pin
* sits at vss: amplifier mode, input tap. One pull per pin, here, where tm and tap are decoded.
XMwtm  tm  vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMwtap tap vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ---- Mode decode, minimum static CMOS (the pins are static): tonb = NAND(en, tm), ton = !tonb,
* tapb = !tap, seli = NOR(tonb, tap) = en & tm & !tap, selo = NOR(tonb, tapb) = en & tm & tap. NOR
* pull-ups: two PMOS in series, each 2 um. The gates run from vdl, a quiet copy of vdd: a select line held
* high through a PMOS from the core's vdd carried -10 dB of rfin onto the switches' gates and from them into
* the chosen tap's channel (seen on 2026-12-25). The gates draw no static current, so Rdl (about
* 20 kOhm) into Cdl (26 x 26 um, 1 pF, 65 ohm at 2.44 GHz) costs no voltage and takes 50 dB off the ripple.
XRdl  vdd  vdl vss rppd w=0.5u l=38u
XCdl  vdl  vss cap_cmim w=26u l=26u
XMe1n tonb  en    nx    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2n nx    tm    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1p tonb  en    vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2p tonb  tm    vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1n ton   tonb  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p ton   tonb  vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n tapb  tap   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p tapb  tap   vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1n seli  tonb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2n seli  tap   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p nai   tonb  vdl vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2p seli  tap   nai vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n selo  tonb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2n selo  tapb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1p nao   tonb  vdl vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p selo  tapb  nao vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Select-line decoupling: each switch gate sees its channel through a few fF, and a gate's kOhms alone would
* let a select line carry RF from one switch of a tap to the next, past the shunt. 8 x 8 um cmim (97 fF,
* 0.67 kOhm at 2.44 GHz) on each line makes it an RF ground beside the switches' 50 kOhm of gate coupling.
XCseli  seli  vss cap_cmim w=8u l=8u
XCselo  selo  vss cap_cmim w=8u l=8u

* ---- Taps: 12 x 12 um cmim, about 0.22 pF (0.3 kOhm at 2.44 GHz): large beside the follower's gate load
* seen through Cc and the switches' junctions (about 40 fF at tsum), so that about 0.7 of the node's swing
* reaches the gate. Chosen, a tap loads its node with about 35 fF (under 1 % at 25 ohm, alike on both taps,
* since rfin and rfout both sit at 25 ohm in the test condition); off, with about 4 fF (the tap in series
* with its inner node). Top plate (PLUS) on the RF node, bottom plate inside. Input tap:
XCti  rfin ti1 cap_cmim w=12u l=12u
* Series switches with their channel at 0 V when on (tsum held there by Rts): full vdd of gate drive at every
* corner. 4 um: about 0.16 kOhm on, in series with the tap's 0.3 kOhm, alike on both taps; off, about 2 fF.
XMs1i ti1 seli  ti2  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Shunt: a PMOS from the middle node to vdl, on while its own select line is low, so that the tap's select
* line alone drives it (no inverted line to decode and decouple); it holds the middle node at vdl, an RF
* ground, while the tap is off, so each off series switch sees a low node behind it (series-shunt-series,
* R2). 8 um in 2 fingers, about 0.25 kOhm at a full vdd of gate drive.
XMs2i ti2 seli  vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3i ti2 seli  tsum vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Output tap: the same, mirrored in layout about the follower's axis, away from rfout's wiring (R2).
XCto  rfout to1 cap_cmim w=12u l=12u
XMs1o to1 selo  to2  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2o to2 selo  vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3o to2 selo  tsum vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tsum, where both taps meet: held at 0 V DC by about 10 kOhm (33 times the taps' reactance at 2.44 GHz).
XRts  tsum vss vss rppd w=0.5u l=19u

* ---- Follower. Cc, 14 x 14 um (0.3 pF), couples tsum to the gate, which Rb (about 20 kOhm) biases at vb:
* against the gate's 30 fF it passes about 0.9 of tsum's swing.
XCc   tsum fg cap_cmim w=14u l=14u
XRb   vb   fg vss rppd w=0.5u l=38u
* Follower: 24 um in 4 fingers at L 0.13 um, about 180 uA: moderate inversion, where the detected shift per
* v^2 (about 1.9 /V) stays within 2 % from 10 to 80 mV of gate swing (lone follower, transient sweep,
* 2026-12-25); gm about 2.4 mS keeps the time constant into the meter short (R7); minimum L halves the gate's
* load against the taps (L 0.26 um gave the same law with twice the gate capacitance).
XMf   vdf  fg  sf  vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* Drain supply vdf, shared by both followers: the core's vdd carries about as much 2.44 GHz as rfin (the
* load's tank current through the decoupling), and the follower's 8 fF of Cgd put a tenth of rfin onto its
* gate whichever tap was chosen (seen on 2026-12-25: -20 dB from rfin with the output tap chosen). Rdf
* (about 0.6 kOhm, 0.2 V at 0.35 mA; at ss_cold the followers keep 0.6 V of Vds) into Cdf (40 x 40 um,
* 2.4 pF, 27 ohm) takes that down by 27 dB, and the gate's leak from vdd to -50 dB of rfin.
XRdf  vdd  vdf vss rppd w=4u l=8.6u
XCdf  vdf  vss cap_cmim w=40u l=40u
* Source bypass, 36 x 36 um (1.95 pF, 33 ohm at 2.44 GHz against 420 ohm of 1/gm): the RF swing stays
* across vgs (R3).
XCbyp sf   vss cap_cmim w=36u l=36u
* Sink: twice the bias replica MB1 (4 fingers of its 3.3 um at L 0.13 um), mirrored from nbias (switched
* copy nbs): about 180 uA at its 0.25 to 0.53 V of drain (ss_cold to ff_cold).
XMk   sf   nbs vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u
* Filter: Rf about 0.12 kOhm into Cf (1.95 pF) and the meter's 20 pF. With the follower's 1/gm in series the
* time constant is about (1/gm + Rf)(Cf + 20 pF): 10.7 ns at tt, 9.8 ns at ff_cold (testmode bench; R7:
* 50 ns or less); on chip alone Rf-Cf is a 700 MHz pole, a third of the ripple at 2.44 GHz on top of Cbyp's.
XRf   sf   vdet vss rppd w=4u l=1.5u
XCf   vdet vss cap_cmim w=36u l=36u

* ---- Reference follower: the same devices, separate instances, gate from the same vb through an equal
* Rb, with a cmim equal to Cc to vss in place of the taps, so it follows vb and vdd as the other does.
XCcr  fgr  vss cap_cmim w=14u l=14u
XRbr  vb   fgr vss rppd w=0.5u l=38u
XMfr  vdf  fgr sfr vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XCbypr sfr vss cap_cmim w=36u l=36u
XMkr  sfr  nbs vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u
XRfr  sfr  vdetref vss rppd w=4u l=1.5u
XCfr  vdetref vss cap_cmim w=36u l=36u

* ---- Gate bias vb, about 0.8 vdd: keeps the sink's drain (the follower's source) about 0.28 V above vss at
* ss_cold 1.08 V, above the sink's 0.16 V of saturation voltage (at 0.73 vdd it sat at 0.19 V, too close),
* and the follower's own Vds above 0.5 V at every corner. The divider (about 40 kOhm, 30 uA) is switched at
* its top by ton (en and tm), so that in amplifier mode and in power-down vb, both gates and both followers
* sit at vss.
XMpb  vbt  tonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRb1  vbt  vb  vss rppd w=0.5u l=14u
XRb2  vb   vss vss rppd w=0.5u l=62u
XCvb  vb   vss cap_cmim w=26u l=26u

* ---- Sink enable: nbs follows nbias through a transmission gate when en=1 and tm=1 (ton high), and is
* pulled to vss otherwise; 200 fF keeps the sources' ripple off nbias.
XMtn  nbias ton  nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tonb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCnbs nbs   vss cap_cmim w=12u l=12u

.ends lna_detector

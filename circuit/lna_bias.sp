* lna_bias: current-mirror bias of M1 (Dawlet).
* iref: the bench's 100 uA enters here; vcg: the cascode gates' supply from lna_pdsw (vdd when enabled, vss
* in power-down), which M2's gate takes through lna_stage's Rcas; g: M1's gate (through Rfeed); nbias:
* decoupled mirror node (also the reference of the detector's sink); vdd, vss: core supply.
*
* The pin (design review R20, R27): iref flows into an NMOS diode, MN0 (its gate on the pin, its drain under
* the cascode MNc0), so the pin sits at one Vgs of a wide long device: 0.40 to 0.48 V, 0.60 V or more under
* vdd at every corner (bias bench), and a source from the same supply can deliver it. NMOS copies of MN0
* feed the rest; nothing else hangs on the pin.
* The replica (R12): MB1 is M1 at 1:30 (4 of its 3.3 um fingers) and MB2 is M2 at 1:30 with its gate at
* vcg (vdd, as M2's) and its drain at vdd, so MB1's drain d sits at vdd - Vgs(M2) at M2's current density,
* which is M1's drain voltage. The current is set by comparison, not by a diode: MB3 (M2 at 1:60, gate at
* vcg, drain at vdd) carries 100 uA from the copy MNr, so its source e sits at vdd - Vgs(M2) at the density
* that MB1 must have. The amplifier A1 (PMOS pair MPa, MPb, NMOS mirror MNm, MNo) drives the replica's gate
* y until d equals e: MB2 then carries MB3's density, MB1 the same 200 uA at M1's Vgs and Vds, and M1
* about 27 times it (the 30 of the fingers less the drop on Ls and the end fingers; the first cut's ratio).
* Four fingers, not the first cut's two: the comparison adds MB2's and MB3's mismatch to MB1's; with 2 and
* 1 fingers M1's current spread 8.8 % (one sigma, 16 samples at tt), with 4 and 2 fingers 6.8 %, where the
* first cut's diode spread 5.6 % (power bench). y is the one high-impedance node, Cy on it the dominant pole: 32 to 35 dB of loop gain,
* unity at 6.4 to 12.6 MHz with 113 to 116 degrees of phase margin over the four corners (ac, a voltage
* source between d and MPb's gate, gain taken on A1's differential input; schematic, 2026-12-25); the bias bench's
* 10 % step of iref shows no overshoot (bias_loop).
* Loop sense: d up (replica current too low) -> MPb more off -> MNm, MNo less -> y up -> replica current up.
* The current: d - e is A1's systematic offset, -0.2 to 1.7 mV over the corners, -2.3 to +0.3 % of the
* replica's current; M1 draws 5.13 to 5.69 mA over the four corners, where the first cut's supply (M1 and a 20 uA
* follower) drew 5.10 to 5.68 mA (power bench, schematic).
* A1's input common mode is vdd - Vgs(M2), 0.40 to 0.71 V: the PMOS pair (near weak inversion, about 0.45 V
* of Vsg at 20 uA) and its tail (0.12 to 0.15 V) fit under the 0.60 to 0.68 V of Vgs(M2) that is left at
* every corner; an NMOS pair would need its sources below vss at ss_cold. A first cut that closed the
* replica's diode through an NMOS follower (iref at Vgs(MB1) + Vgs(MF)) put the pin at 1.42 V at ss_cold;
* no shift of one Vgs fits both the pin's headroom and MB2's saturation (R27).
* Start-up: none needed (every current derives from iref); with y at vss, d rises to about vdd - Vth and A1
* pulls y up; with y high, d falls and A1 pulls y down: no second stable state.
* Power-down: lna_pdsw holds iref, nbias and g at vss and vcg at vss: every mirror here is off, MB2 and MB3
* are off, and y follows nbias down through Rf.
* Junction areas from fingers, the kit's formulas (sg13g2_moslv_mod.lib), wf = w/ng, z1 = 0.34 um,
* z2 = 0.38 um:
*   ng odd:  as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   ng even: as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2+(ng-2)/2) + 2*z1 + (ng-2)/2*z2),
*            pd = (wf + z2)*ng.
.subckt lna_bias iref vcg g nbias vdd vss
.param z1=0.34u z2=0.38u
* wf1: M1's finger; ngr: the replica's fingers (M1 has 120; MB2 has 4, MB3 2).
.param wf1=3.3u ngr=4

* ---- Reference input: MN0, 40 um in 4 fingers at L 4 um (about 2.5 uA/um, near weak inversion: a low
* Vgs for headroom, long for matching). Its gate is the pin; its drain f0 sits under the cascode MNc0, and
* its copy MNr under MNc, both cascodes at vc, so that MN0 and MNr see the same Vds (about 0.2 V) whatever
* e does (0.40 to 0.71 V over the corners): without them the copy read 2.6 to 5.7 % high at tt and
* ff_cold (L 4 to 8 um alone did not help: docs/design-notes.md).
XMN0 f0 iref vss vss sg13_lv_nmos w=40u l=4u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
XMNc0 iref vc f0 vss sg13_lv_nmos w=40u l=1u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
* MNr, MNc: 1:1 copy, 100 uA into MB3 (separate instances, same fingers).
XMNr f iref vss vss sg13_lv_nmos w=40u l=4u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
XMNc e vc f vss sg13_lv_nmos w=40u l=1u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
* MNt: 1:10 copy, 10 uA into A1's tail reference (its accuracy only sets A1's gm and slew; no cascode);
* narrow, since in power-down it leaks alone (a 16 um copy leaked 0.2 uA at ff, 1.32 V, 85 C).
XMNt pt iref vss vss sg13_lv_nmos w=4u l=4u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
* Cascode gate vc: MNcb, a narrow long diode at 10 uA from MPc: vc 0.51 to 0.63 V, which puts f0 and f
* 0.17 to 0.25 V up, with 0.17 V or more across MN0, MNc0, MNr and MNc at every corner (op at the four
* corners).
XMNcb vc vc vss vss sg13_lv_nmos w=1u l=2u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}

* ---- Replica stack: MB2 over MB1, both M1's finger.
XMB2 vdd vcg d vss sg13_lv_nmos w={wf1*4} l=0.13u ng=4
+ as={wf1*(2*z1+z2)} ad={wf1*z2*2} ps={2*(wf1*3+2*z1+z2)} pd={(wf1+z2)*4}
XMB1 d y vss vss sg13_lv_nmos w={wf1*ngr} l=0.13u ng={ngr}
+ as={wf1*(2*z1+(ngr-2)/2*z2)} ad={wf1*z2/2*ngr}
+ ps={2*(wf1*(2+(ngr-2)/2)+2*z1+(ngr-2)/2*z2)} pd={(wf1+z2)*ngr}
* MB3: M2's reference at half MB2's size and current (two fingers, 100 uA): e = vdd - Vgs(M2).
XMB3 vdd vcg e vss sg13_lv_nmos w={wf1*2} l=0.13u ng=2
+ as={wf1*2*z1} ad={wf1*z2} ps={2*(wf1*2+2*z1)} pd={(wf1+z2)*2}

* ---- A1: tail 40 uA from the PMOS mirror MPtd-MPt (1:4); 16 um at L 0.5 um, near weak inversion, about
* 0.1 V of saturation so that the pair fits (header). 40 uA slews the bias network (Cy, Cnb and, through
* Rfeed, M1's gate with Cblk: about 7.5 pF to 0.55 V) in about 0.1 us at turn-on (R21).
XMPtd pt pt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
XMPt  s  pt vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as={8u*2*z1} ad={8u*z2} ps={2*(8u*2+2*z1)} pd={(8u+z2)*2}
* MPc: 10 uA into the cascode bias MNcb (as MPtd).
XMPc  vc pt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
* Pair: 32 um in 4 fingers at L 2 um each, 20 uA (near weak inversion: the least Vsg); bodies on their common
* source s (own n-well), which takes the body effect off Vsg. Separate instances for matching: their offset
* is the replica's drain error (1 mV is about 1 % of current).
XMPa y e s s sg13_lv_pmos w=32u l=2u ng=4
+ as={8u*(2*z1+z2)} ad={8u*z2*2} ps={2*(8u*3+2*z1+z2)} pd={(8u+z2)*4}
XMPb m d s s sg13_lv_pmos w=32u l=2u ng=4
+ as={8u*(2*z1+z2)} ad={8u*z2*2} ps={2*(8u*3+2*z1+z2)} pd={(8u+z2)*4}
* Load mirror: 3 um at L 4 um, 20 uA: its diode sits near y (a Vgs of M1), so A1's output rests near where
* y must be and the systematic offset is that difference over A1's gain (about 50); long for gain and
* matching.
XMNm m m vss vss sg13_lv_nmos w=3u l=4u ng=1
+ as={3u*z1} ad={3u*z1} ps={2*(3u+z1)} pd={2*(3u+z1)}
XMNo y m vss vss sg13_lv_nmos w=3u l=4u ng=1
+ as={3u*z1} ad={3u*z1} ps={2*(3u+z1)} pd={2*(3u+z1)}
* Dominant pole: Cy, 26 x 26 um cmim (1 pF), at A1's output, with Cnb behind Rf. Unity loop gain at 6.4 to
* 12.6 MHz; the other poles (d: gm(MB2) over the pair's gate and MB1's drain, some 0.5 GHz; m: about 0.5 GHz)
* lie far above.
XCy y vss cap_cmim w=26u l=26u

* ---- Power-down (R18): lna_pdsw takes iref to vss, but at ff, 1.32 V, 85 C the wide mirrors still leak at
* a Vgs of zero (1.15 uA from vdd in all, pins bench at that corner). With vcg at vss MB2 and MB3 are off and
* stack off MB1's and MNr's leakage, and MPoff holds pt at vdd, so that the tail and MPc are off.
XMPoff pt vcg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}

* ---- Mirror node filter: y -> 5 kOhm -> nbias with 2 pF (16 MHz): A1's and the replica's noise off the gate
* at RF (Cnb is 33 ohm at 2.44 GHz). 5 kOhm, not the first cut's 50 kOhm: with Cnb and, through Rfeed, M1's
* gate and Cblk behind it, 50 kOhm made a 0.33 us time constant, and the gain was read before the bias had
* settled (R21).
XRf y nbias vss rppd w=0.5u l=9.5u
XCnb nbias vss cap_cmim w=37u l=37u
* RF feed into M1's gate: 20 kOhm rppd (noise 4kT/R into the gate, counted in .noise).
XRfeed nbias g vss rppd w=0.5u l=38u

.ends lna_bias

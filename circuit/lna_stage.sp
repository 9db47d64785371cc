* lna_stage: cascode common-source stage with inductive source degeneration (Dawlet).
* lg:    from the gate spiral Lg (off-core); g: gate of M1 after the DC block (bias enters here)
* src:   M1's source, to the source spiral Ls (off-core) and so to vss
* drn:   cascode drain, to the load spiral Ld (off-core, from vdd)
* rfout: output, matched to 50 Ohm by Cout with the pad; vdd, vss: core supply
* vcg:   the cascode gate's supply, from lna_pdsw: vdd when enabled, vss in power-down, so that M2
*        stacks off M1's leakage (design review R18)
* Match (R1): Re Zin = gm*Ls/Ct + series R (Lg, Ls, gate) = 50 Ohm at 2.44 GHz; Ct = Cgs plus
* the Miller share of Cgd with Cblk in series, resonated by Lg + Ls (about 8 nH).
* Gain (R9): the rppd Rd across Ld sets the drain load, so S21 (about 17 dB) does not follow Ld's Q.
* Junction areas from fingers (kit's formulas, even ng, source strips outside):
*   as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2+(ng-2)/2) + 2*z1 + (ng-2)/2*z2),
*   pd = (wf + z2)*ng, with z1 = 0.34u (end strip), z2 = 0.38u (shared strip).
.subckt lna_stage lg g src drn rfout vcg vdd vss
.param z1=0.34u z2=0.38u
.param wf1=3.3u ng1=120
* M1: 120 x 3.3 um = 396 um; L minimum for fT; at 5.5 mA (14 uA/um) wT Ls = 50 Ohm needs Ls about 0.95 nH; W sets Ct about 0.6 pF.
* Its bias replica in lna_bias is 2 fingers of the same 3.3 um (a 1:60 ratio by fingers).
XM1 mid g src vss sg13_lv_nmos w={wf1*ng1} l=0.13u ng={ng1}
+ as={wf1*(2*z1+(ng1-2)/2*z2)} ad={wf1*z2/2*ng1}
+ ps={2*(wf1*(2+(ng1-2)/2)+2*z1+(ng1-2)/2*z2)} pd={(wf1+z2)*ng1}
* M2: cascode, same fingers as M1 (its Vgs sets M1's Vds = vdd - Vgs2, which lna_bias replicates);
* isolates the drain from the gate for mu > 1.
XM2 drn vcas mid vss sg13_lv_nmos w={wf1*ng1} l=0.13u ng={ng1}
+ as={wf1*(2*z1+(ng1-2)/2*z2)} ad={wf1*z2/2*ng1}
+ ps={2*(wf1*(2+(ng1-2)/2)+2*z1+(ng1-2)/2*z2)} pd={(wf1+z2)*ng1}
* Cascode gate fed from vcg (vdd when enabled) through an rppd-cmim low-pass (R5): about 5 kOhm and 4 pF, 8 MHz;
* 4 pF is 16 Ohm at 2.44 GHz against Cgs2's 250 fF, so the gate is an RF ground.
XRcas vcg vcas vss rppd w=0.5u l=9.5u
XCcas vcas vss cap_cmim w=52u l=52u
* DC block from the gate spiral into M1's gate: 4 pF, large against Ct so the match barely moves.
XCblk g lg cap_cmim w=52u l=52u
* Drain load de-Q'd (R9): Rd about 1.5 kOhm in parallel with Ld's own Rp (about 570 Ohm at its Q of
* 7.8) sets the tank near 410 Ohm, so the gain does not follow Ld's Q alone; 4 um wide for the RF
* current. 1 kOhm gave 0.4 dB less S21 on the extracted stage, 2 kOhm 0.2 dB more with S11 at ff_cold
* 0.069 (runs of 2026-12-25).
XRd drn vdd vss rppd w=4u l=24u
* Output match: series Cout (about 0.6 pF, 110 Ohm) lifts 50 Ohm to about 300 Ohm at the tank;
* Ld (about 4.8 nH) resonates the drain, Cout and the pad at 2.44 GHz.
XCout drn rfout cap_cmim w=20u l=20u
* rfout's DC return, about 2 kOhm: the pin sits at 0 V, not floating, and below the band, where Cout
* blocks and Ld shorts the drain, the output is no longer lossless: mu at 0.1 GHz is about 1.05
* instead of 1.0002 (1/|S22|), for 0.09 dB of S21 (run of 2026-12-25, docs/design-notes.md).
XRo rfout vss vss rppd w=0.5u l=4u
* Supply decoupling (R5): four 60 x 60 um cmim, 4 x 5.4 pF = 21.6 pF.
XCd1 vdd vss cap_cmim w=60u l=60u
XCd2 vdd vss cap_cmim w=60u l=60u
XCd3 vdd vss cap_cmim w=60u l=60u
XCd4 vdd vss cap_cmim w=60u l=60u
* Damped decoupling: the supply's bond wire (1 nH) and a package ground (0.3 nH) ring with the
* 21.6 pF above near 0.95 GHz, and the ground's bounce gave the input a negative resistance (package
* bench: mu -1.0 at 1 GHz). Two more 5.4 pF cmim, each in series with about 25 Ohm of rppd
* (sqrt(L/C) of the loop, shared), damp it: mu 1.045 at 0.89 GHz, for 0.07 dB of S21 with the
* ideal ground (runs of 2026-12-25, docs/design-notes.md).
XCd5 vdd dmp5 cap_cmim w=60u l=60u
XRd5 dmp5 vss vss rppd w=10u l=1u
XCd6 vdd dmp6 cap_cmim w=60u l=60u
XRd6 dmp6 vss vss rppd w=10u l=1u
.ends lna_stage

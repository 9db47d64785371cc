* lna_detector_diff: differential test-mode gain detector
.subckt lna_detector_diff rfin_p rfin_n rfout_p rfout_n vdet vdetref en tm tap nbias vdd vss
* diffusion strip widths: end, shared
.param z1=0.34u z2=0.38u
* pair fingers, tail fingers
.param wfp=4u ngp=12 ngk=16

* WEAK PULLS
* floating: amplifier mode, input taps
XMwtm  tm  vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMwtap tap vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MODE DECODE
* Gates on vdl, a filtered vdd: from vdd, a select line carries RF into the chosen taps' channels.
XRdl  vdd  vdl vss rppd w=0.5u l=38u
XCdl  vdl  vss cap_cmim w=26u l=26u
* tonb = NAND(en, tm)
XMe1n tonb  en    nx    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2n nx    tm    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1p tonb  en    vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2p tonb  tm    vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ton = !tonb
XMi1n ton   tonb  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p ton   tonb  vdl   vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tapb = !tap
XMi2n tapb  tap   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p tapb  tap   vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* seli = NOR(tonb, tap)
XMa1n seli  tonb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2n seli  tap   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p nai   tonb  vdl vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2p seli  tap   nai vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* selo = NOR(tonb, tapb)
XMb1n selo  tonb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2n selo  tapb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1p nao   tonb  vdl vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p selo  tapb  nao vdl sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Select lines RF-grounded, or RF would pass from one switch of a tap to the next, past the shunt.
XCseli  seli  vss cap_cmim w=8u l=8u
XCselo  selo  vss cap_cmim w=8u l=8u

* INPUT TAPS
* Taps and switches are separate instances for matching: m= copies share one mismatch draw.
* 0.22 pF a side
XCtip rfin_p tip1 cap_cmim w=12u l=12u
XCtin rfin_n tin1 cap_cmim w=12u l=12u
* series-shunt-series, channel at 0 V
XMs1ip tip1 seli tip2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2ip tip2 seli vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3ip tip2 seli tsp  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs1in tin1 seli tin2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2in tin2 seli vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3in tin2 seli tsn  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT TAPS
XCtop rfout_p top1 cap_cmim w=12u l=12u
XCton rfout_n ton1 cap_cmim w=12u l=12u
XMs1op top1 selo top2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2op top2 selo vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3op top2 selo tsp  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs1on ton1 selo ton2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2on ton2 selo vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3on ton2 selo tsn  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sums held at 0 V
XRtsp tsp vss vss rppd w=0.5u l=19u
XRtsn tsn vss vss rppd w=0.5u l=19u

* SQUARE-LAW PAIR
XCcp  tsp gp cap_cmim w=26u l=26u ; 1 pF, the gates' divider
XCcn  tsn gn cap_cmim w=26u l=26u
XRbp  vb  gp vss rppd w=0.5u l=38u
XRbn  vb  gn vss rppd w=0.5u l=38u
* cs is not bypassed, so it follows the common mode and rises by vd^2/(8 Veff) for the difference.
* 48 um a side: gate load against gm
XMp   vdf gp cs vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMn   vdf gn cs vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
* The tail's 0.7 mA buys gm: cs must follow the common mode against Rf's load, or the pair rectifies it.
* tail from nbias, at M1's density
XMk   cs  nbs vss vss sg13_lv_nmos w={3.3u*ngk} l=0.13u ng={ngk}
+ as={3.3u*(2*z1+(ngk-2)/2*z2)} ad={3.3u*z2/2*ngk}
+ ps={2*(3.3u*(2+(ngk-2)/2)+2*z1+(ngk-2)/2*z2)} pd={(3.3u+z2)*ngk}
* filter into the meter
XRf   cs   vdet vss rppd w=4u l=6u ; 10 ns with the meter's 20 pF
XCf   vdet vss cap_cmim w=18u l=18u ; 0.5 pF, 2f off the pin

* Drains on vdf, a filtered vdd: its 2.44 GHz would reach the gates through Cgd.
XRdf  vdd  vdf vss rppd w=8u l=4.6u ; 160 ohm at 1.4 mA
XCdf  vdf  vss cap_cmim w=40u l=40u

* REFERENCE PAIR
* Ccrp, Ccrn in the taps' place
XCcrp grp vss cap_cmim w=26u l=26u
XCcrn grn vss cap_cmim w=26u l=26u
XRbrp vb  grp vss rppd w=0.5u l=38u
XRbrn vb  grn vss rppd w=0.5u l=38u
XMrp  vdf grp csr vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMrn  vdf grn csr vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMkr  csr nbs vss vss sg13_lv_nmos w={3.3u*ngk} l=0.13u ng={ngk}
+ as={3.3u*(2*z1+(ngk-2)/2*z2)} ad={3.3u*z2/2*ngk}
+ ps={2*(3.3u*(2+(ngk-2)/2)+2*z1+(ngk-2)/2*z2)} pd={(3.3u+z2)*ngk}
XRfr  csr  vdetref vss rppd w=4u l=6u
XCfr  vdetref vss cap_cmim w=18u l=18u

* GATE BIAS
* vb at about 0.8 vdd keeps the tails saturated at ss_cold.
* divider switched by tonb
XMpb  vbt  tonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRb1  vbt  vb  vss rppd w=0.5u l=14u
XRb2  vb   vss vss rppd w=0.5u l=62u
XCvb  vb   vss cap_cmim w=26u l=26u

* TAIL ENABLE
* nbs: nbias in test mode
XMtn  nbias ton  nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tonb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ripple kept off nbias
XCnbs nbs   vss cap_cmim w=12u l=12u

.ends lna_detector_diff

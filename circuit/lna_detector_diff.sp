* lna_detector_diff: differential test-mode gain detector
.subckt lna_detector_diff rfin_p rfin_n rfout_p rfout_n vdet vdetref en tm tap nbias vdd vss
* diffusion strip widths: end, shared
.param z1=0.34u z2=0.38u
* pair fingers, tail fingers
.param wfp=4u ngp=12 wfk=8u ngk=4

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
* selib = NAND(ton, tapb), low chooses the input taps
XMa1n selib ton   nai vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n nai   tapb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1p selib ton   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p selib tapb  vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* selob = NAND(ton, tap), low chooses the output taps
XMb1n selob ton   nao vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2n nao   tap   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p selob ton   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2p selob tap   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 pF each: an off tap's switch gates couple its RF onto the line, and the inner gates into the pair.
XCseli  selib vss cap_cmim w=26u l=26u
XCselo  selob vss cap_cmim w=26u l=26u

* GATE BIAS
* vb at vdd, test mode only: the series PMOS switches turn on hardest
XMpb  vbt  tonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Its noise is common to both pairs and leaves vdet - vdetref.
XRvb  vbt  vb   vss rppd w=0.5u l=38u
XCvb  vb   vss  cap_cmim w=40u l=40u ; RF ground for the holds
XMvb0 vb   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pair off out of test mode
XMgp0 gp   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgn0 gn   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT TAPS
* Taps and switches are separate instances for matching: m= copies share one mismatch draw.
* The chosen taps' nodes and the pair's gates are one node a side at vb, held from the taps' outer ends:
* a resistor on each gate must be several kOhm to spare the RF, and its noise fell in the reading.
* 0.22 pF a side
XCtip rfin_p tip1 cap_cmim w=12u l=12u
XCtin rfin_n tin1 cap_cmim w=12u l=12u
* series-shunt-series, channel at vb
XMs1ip tip1 selib tip2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2ip tip2 selib vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3ip tip2 selib gp   vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs1in tin1 selib tin2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2in tin2 selib vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3in tin2 selib gn   vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* holds, 1.2 kOhm: the RF load against the hold's and switches' noise
* Switch at vb's end: at the tap's end it rectified the RF and moved the gates.
XRhip tip1 hip  vss rppd w=0.5u l=2u
XMhip hip  selib vb vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRhin tin1 hin  vss rppd w=0.5u l=2u
XMhin hin  selib vb vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* OUTPUT TAPS
XCtop rfout_p top1 cap_cmim w=12u l=12u
XCton rfout_n ton1 cap_cmim w=12u l=12u
XMs1op top1 selob top2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2op top2 selob vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3op top2 selob gp   vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs1on ton1 selob ton2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2on ton2 selob vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3on ton2 selob gn   vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRhop top1 hop  vss rppd w=0.5u l=2u
XMhop hop  selob vb vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRhon ton1 hon  vss rppd w=0.5u l=2u
XMhon hon  selob vb vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* SQUARE-LAW PAIR
* cs is not bypassed, so it follows the common mode and rises by vd^2/(8 Veff) for the difference.
* 48 um a side: gate load against gm
XMp   vdf gp cs vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMn   vdf gn cs vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
* The tail's gm against Rf's load keeps cs on the common mode, or the pair rectifies it.
* tail from nbias, long for low flicker: 0.5 to 0.9 mA over the corners
XMk   cs  nbs vss vss sg13_lv_nmos w={wfk*ngk} l=1u ng={ngk}
+ as={wfk*(2*z1+(ngk-2)/2*z2)} ad={wfk*z2/2*ngk}
+ ps={2*(wfk*(2+(ngk-2)/2)+2*z1+(ngk-2)/2*z2)} pd={(wfk+z2)*ngk}
* filter into the meter
XRf   cs   vdet vss rppd w=4u l=5.6u ; 12 ns at most with the meter's 20 pF
XCf   vdet vss cap_cmim w=18u l=18u ; 0.5 pF, 2f off the pin

* Drains on vdf, a filtered vdd: its 2.44 GHz would reach the gates through Cgd.
XRdf  vdd  vdf vss rppd w=8u l=2.3u ; 85 ohm at 1.2 mA, the pair's Vds
XCdf  vdf  vss cap_cmim w=57u l=57u ; 4.9 pF, 0.4 ns as before

* REFERENCE PAIR
* gates on vb, no RF
XMrp  vdf vb csr vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMrn  vdf vb csr vss sg13_lv_nmos w={wfp*ngp} l=0.13u ng={ngp}
+ as={wfp*(2*z1+(ngp-2)/2*z2)} ad={wfp*z2/2*ngp}
+ ps={2*(wfp*(2+(ngp-2)/2)+2*z1+(ngp-2)/2*z2)} pd={(wfp+z2)*ngp}
XMkr  csr nbs vss vss sg13_lv_nmos w={wfk*ngk} l=1u ng={ngk}
+ as={wfk*(2*z1+(ngk-2)/2*z2)} ad={wfk*z2/2*ngk}
+ ps={2*(wfk*(2+(ngk-2)/2)+2*z1+(ngk-2)/2*z2)} pd={(wfk+z2)*ngk}
XRfr  csr  vdetref vss rppd w=4u l=5.6u
XCfr  vdetref vss cap_cmim w=18u l=18u

* TAIL ENABLE
* nbs: nbias in test mode
XMtn  nbias ton  nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tonb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ripple kept off nbias
XCnbs nbs   vss cap_cmim w=12u l=12u

.ends lna_detector_diff

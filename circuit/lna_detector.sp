* lna_detector: test-mode gain detector
.subckt lna_detector rfin rfout vdet vdetref en tm tap nbias vdd vss

* WEAK PULLS
* floating: amplifier mode, input tap
XMwtm  tm  vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMwtap tap vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MODE DECODE
* Gates on vdl, a filtered vdd: from vdd, a select line carried rfin into the chosen tap's channel.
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

* TAPS
* Taps and tap switches are separate instances for matching: m= copies share one mismatch draw.
* input tap, 0.22 pF
XCti  rfin ti1 cap_cmim w=12u l=12u
* series-shunt-series, channel at 0 V
XMs1i ti1 seli  ti2  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2i ti2 seli  vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3i ti2 seli  tsum vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output tap, the same
XCto  rfout to1 cap_cmim w=12u l=12u
XMs1o to1 selo  to2  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2o to2 selo  vdl  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs3o to2 selo  tsum vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tsum held at 0 V
XRts  tsum vss vss rppd w=0.5u l=19u

* FOLLOWER
XCc   tsum fg cap_cmim w=14u l=14u
XRb   vb   fg vss rppd w=0.5u l=38u
* square law, minimum L
XMf   vdf  fg  sf  vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* Drains on vdf, a filtered vdd: through Cgd, vdd's 2.44 GHz reached the gate from either tap.
XRdf  vdd  vdf vss rppd w=4u l=8.6u
XCdf  vdf  vss cap_cmim w=40u l=40u
* source RF ground
XCbyp sf   vss cap_cmim w=36u l=36u
* sink: twice MB1, from nbias
XMk   sf   nbs vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u
* filter into the meter
XRf   sf   vdet vss rppd w=4u l=1.5u
XCf   vdet vss cap_cmim w=36u l=36u

* REFERENCE FOLLOWER
* Ccr in the taps' place
XCcr  fgr  vss cap_cmim w=14u l=14u
XRbr  vb   fgr vss rppd w=0.5u l=38u
XMfr  vdf  fgr sfr vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XCbypr sfr vss cap_cmim w=36u l=36u
XMkr  sfr  nbs vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 as=3.498p ad=2.508p ps=21.92u pd=14.72u
XRfr  sfr  vdetref vss rppd w=4u l=1.5u
XCfr  vdetref vss cap_cmim w=36u l=36u

* GATE BIAS
* vb at about 0.8 vdd keeps the sinks saturated at ss_cold.
* divider switched by tonb
XMpb  vbt  tonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRb1  vbt  vb  vss rppd w=0.5u l=14u
XRb2  vb   vss vss rppd w=0.5u l=62u
XCvb  vb   vss cap_cmim w=26u l=26u

* SINK ENABLE
* nbs: nbias in test mode
XMtn  nbias ton  nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tonb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ripple kept off nbias
XCnbs nbs   vss cap_cmim w=12u l=12u

.ends lna_detector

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
* selib = NAND(ton, tapb), low chooses the input tap
XMa1n selib ton   nai vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n nai   tapb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1p selib ton   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p selib tapb  vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* selob = NAND(ton, tap)
XMb1n selob ton   nao vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2n nao   tap   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p selob ton   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2p selob tap   vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 pF each: an off tap's switch gates couple its RF onto the line, and the inner gate into fg.
XCseli  selib vss cap_cmim w=26u l=26u
XCselo  selob vss cap_cmim w=26u l=26u

* FOLLOWER GATE BIAS
* vb near vdd, test mode only
XMpb  vbt  tonb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRvb  vbt  vb   vss rppd w=0.5u l=38u
XCvb  vb   vss  cap_cmim w=40u l=40u ; RF ground for the holds
XMvb0 vb   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* follower off out of test mode
XMfg0 fg   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAPS
* Taps and switches are separate instances for matching: m= copies share one mismatch draw.
* The chosen tap's nodes and fg are one node at vb, held from the tap's outer end: a resistor
* on fg itself would have to be several kOhm to spare the RF, and its noise fell in the reading.
* input tap, 0.22 pF
XCti  rfin ti1 cap_cmim w=12u l=12u
* series-shunt-series, channel at vb
XMs1i ti1 selib ti2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2i ti2 selib vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3i ti2 selib fg  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* hold, about 1 kOhm with the switch
XMhi  hi  selib ti1 vdl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRhi  vb  hi  vss rppd w=0.5u l=1u
* output tap, the same
XCto  rfout to1 cap_cmim w=12u l=12u
XMs1o to1 selob to2 vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2o to2 selob vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3o to2 selob fg  vdl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMho  ho  selob to1 vdl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRho  vb  ho  vss rppd w=0.5u l=1u

* FOLLOWER
* square law, minimum L
XMf   vdf  fg  sf  vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* Drains on vdf, a filtered vdd: through Cgd, vdd's 2.44 GHz reached the gate from either tap.
XRdf  vdd  vdf vss rppd w=4u l=8.6u
XCdf  vdf  vss cap_cmim w=40u l=40u
* source RF ground
XCbyp sf   vss cap_cmim w=36u l=36u
* sink from nbias, long for low flicker
XMk   sf   nbs vss vss sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u
* filter into the meter
XRf   sf   vdet vss rppd w=4u l=1.5u
XCf   vdet vss cap_cmim w=36u l=36u

* REFERENCE FOLLOWER
* gate on vb, no gate resistor
XMfr  vdf  vb   sfr vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XCbypr sfr vss cap_cmim w=36u l=36u
XMkr  sfr  nbs  vss vss sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u
XRfr  sfr  vdetref vss rppd w=4u l=1.5u
XCfr  vdetref vss cap_cmim w=36u l=36u

* SINK ENABLE
* nbs: nbias in test mode
XMtn  nbias ton  nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tonb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ripple kept off nbias
XCnbs nbs   vss cap_cmim w=12u l=12u

.ends lna_detector

* lna_detector: the test-mode gain detector of Dawlet. Two equal cmim taps, on rfin and on rfout, each
* series-shunt-series switched (design review R2); the chosen tap reaches one NMOS source follower whose
* source is RF-grounded by a cmim (R3), so that its source rises by about v^2/(4 Vov) for v of RF at its
* gate; an rppd-cmim low-pass takes that to vdet. A matched follower with no RF sets vdetref, and the tester
* reads vdet - vdetref (R3). Both followers' sinks are mirrored from nbias and switched by tm (R11).
* Modes: tm=0 amplifier: both taps isolated (series switches open, middle node shunted to vss), followers,
* sinks and the gate-bias divider off, no current. tm=1 tap=0: input tap chosen; tm=1 tap=1: output tap.
* Only the tap switches differ between the two taps, so the follower, the coupling capacitor and the filter
* are common to both readings and drop out of their ratio: only taps and tap switches need matching, and
* they are separate instances (m= copies share one mismatch draw).
* rfin, rfout: the amplifier's input pad node and its 50 ohm output; vdet, vdetref: to the tester's meter
* (10 Mohm with 20 pF); tm, tap: CMOS mode pins; nbias: the bias mirror node (M1 replica's gate at 100 uA).
.subckt lna_detector rfin rfout vdet vdetref tm tap nbias vdd vss

* ---- Mode decode: tmb, tmi = buffered tm; seli = tm & !tap, selo = tm & tap, with complements.
* Minimum-size static CMOS: the pins are static, so edge rates do not matter.
XMi1n tmb  tm   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p tmb  tm   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n tmi  tmb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p tmi  tmb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3n tapb tap  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3p tapb tap  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND(tm, tapb) = selib; NAND(tm, tap) = selob; series NMOS twice as wide.
XMa1n selib tm   nai vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2n nai   tapb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1p selib tm   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p selib tapb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1n selob tm   nao vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2n nao   tap  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p selob tm   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2p selob tap  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi4n seli selib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi4p seli selib vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi5n selo selob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi5p selo selob vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Taps: 6 x 6 um cmim, about 55 fF (1.2 kohm at 2.44 GHz): small beside the 25 ohm of rfin and rfout,
* so each adds little load, and large beside the switch and wiring capacitance of its inner nodes.
* Top plate (PLUS) on the RF node, bottom plate inside. Input tap:
XCti  rfin ti1 cap_cmim w=6u l=6u
* Series switches at a 0 V channel (held by Rts): full vdd of gate drive at every corner; 2 um keeps their
* off capacitance (about 1 fF) small, and their 0.4 kohm sits in series with the tap's 1.2 kohm reactance,
* so it moves the reading only in second order and equally on both taps.
XMs1i ti1 seli  ti2  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Shunt: holds the middle node at vss while the tap is off, so each off series switch sees a low node
* behind it (series-shunt-series, about 50 dB per stage, R2).
XMs2i ti2 selib vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3i ti2 seli  tsum vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Output tap: the same, mirrored in layout about the follower's axis, away from rfout's wiring (R2).
XCto  rfout to1 cap_cmim w=6u l=6u
XMs1o to1 selo  to2  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2o to2 selob vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3o to2 selo  tsum vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tsum, where both taps meet: held at 0 V DC by about 10 kohm (8 times the taps' reactance at 2.44 GHz).
XRts  tsum vss vss rppd w=0.5u l=19u

* ---- Follower. Cc, 10 x 10 um (150 fF), couples tsum to the gate, which Rb (about 20 kohm) biases at vb.
XCc   tsum fg cap_cmim w=10u l=10u
XRb   vb   fg vss rppd w=0.5u l=38u
* Follower: 100 uA at Vov about 0.1 V (moderate inversion, where the square law holds best); L above
* minimum for a cleaner law and matching with the reference follower.
XMf   vdd  fg  sf  vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Source bypass, 36 x 36 um (1.95 pF, 33 ohm at 2.44 GHz against about 600 ohm of 1/gm): the whole RF
* swing stays across vgs (R3).
XCbyp sf   vss cap_cmim w=36u l=36u
* Sink, mirrored from nbias (switched copy nbs); 6 um at 0.13 um for about the replica's density.
XMk   sf   nbs vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* Filter: about 0.5 kohm into 0.5 pF plus the meter's 20 pF: 10 ns, and about 12 ns with the follower's
* own 1/gm into Cbyp (R7: 50 ns or less). Ripple at vdet is under 1e-4 of the swing at sf.
XRf   sf   vdet vss rppd w=2u l=3.6u
XCf   vdet vss cap_cmim w=18u l=18u

* ---- Reference follower: the same devices, separate instances, gate from the same vb through an equal
* Rb, with a cmim equal to Cc to vss in place of the taps, so it follows vb and vdd as the other does.
XCcr  fgr  vss cap_cmim w=10u l=10u
XRbr  vb   fgr vss rppd w=0.5u l=38u
XMfr  vdd  fgr sfr vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCbypr sfr vss cap_cmim w=36u l=36u
XMkr  sfr  nbs vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XRfr  sfr  vdetref vss rppd w=2u l=3.6u
XCfr  vdetref vss cap_cmim w=18u l=18u

* ---- Gate bias vb, about 0.76 vdd: keeps the sink's drain (the follower's source) 0.2 V or more above vss
* at ss_cold 1.08 V. The divider (about 42 kohm, 30 uA) is switched at its top by tm, so that in amplifier
* mode vb, both gates and both followers sit at vss.
XMpb  vbt  tmb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRb1  vbt  vb  vss rppd w=0.5u l=19u
XRb2  vb   vss vss rppd w=0.5u l=61u
XCvb  vb   vss cap_cmim w=26u l=26u

* ---- Sink enable: nbs follows nbias through a transmission gate when tm=1 and is pulled to vss when tm=0;
* 200 fF keeps the sources' ripple off nbias.
XMtn  nbias tmi nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp  nbias tmb nbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd  nbs   tmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCnbs nbs   vss cap_cmim w=12u l=12u

* ---- Estimated wire loads (about 0.05 fF/um of lower metal plus the via stacks).
* Decode gates, each about 20 um local wiring:
XCw_tmb   tmb   vss cparasitic c=1f
XCw_tmi   tmi   vss cparasitic c=1f
XCw_tapb  tapb  vss cparasitic c=1f
XCw_nai   nai   vss cparasitic c=0.3f
XCw_nao   nao   vss cparasitic c=0.3f
* the select lines run to both ends of their tap's switch pair, about 40 um each:
XCw_seli  seli  vss cparasitic c=2f
XCw_selib selib vss cparasitic c=2f
XCw_selo  selo  vss cparasitic c=2f
XCw_selob selob vss cparasitic c=2f
* tap inner nodes: kept short (a few um between cmim and switches):
XCw_ti1   ti1   vss cparasitic c=0.5f
XCw_ti2   ti2   vss cparasitic c=0.5f
XCw_to1   to1   vss cparasitic c=0.5f
XCw_to2   to2   vss cparasitic c=0.5f
* tsum: the two taps' outputs, about 40 um apart, joined on the follower's axis:
XCw_tsum  tsum  vss cparasitic c=2f
XCw_fg    fg    vss cparasitic c=1f
XCw_fgr   fgr   vss cparasitic c=1f
XCw_sf    sf    vss cparasitic c=2f
XCw_sfr   sfr   vss cparasitic c=2f
XCw_vb    vb    vss cparasitic c=3f
XCw_vbt   vbt   vss cparasitic c=0.5f
XCw_nbs   nbs   vss cparasitic c=2f
* vdet and vdetref to their pins, about 100 um each:
XCw_vdet  vdet    vss cparasitic c=5f
XCw_vref  vdetref vss cparasitic c=5f
.ends lna_detector

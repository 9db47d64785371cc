* lna_inject: test tone injection switch
.subckt lna_inject tin rfin en tm vdd vss

* MODE GATES
* Gates on vdl, a filtered vdd: a gate held high from vdd would couple its RF into ci and rfin.
XRdl  vdd vdl vss rppd w=0.5u l=38u ; 20 kOhm, no DC load
XCdl  vdl vss cap_cmim w=26u l=26u ; 1 pF, 50 dB off
* tonb = NAND(en, tm)
XMa1n tonb en  nx  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2n nx   tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p tonb en  vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p tonb tm  vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ton = !tonb
XMi1n ton  tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p ton  tonb vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Rg bootstraps the NMOS gate: it follows the channel at RF, so its on-resistance hardly moves.
XCgt  ton vss cap_cmim w=26u l=26u ; keeps RF off ton
XRg   ton g   vss rppd w=0.5u l=38u ; 20 kOhm
* PMOS gate: tonb, low when on
XCgp  tonb vss cap_cmim w=26u l=26u ; vsg follows the channel

* DC BLOCK AND CHANNEL BIAS
* Channel at vdd/4: at 1.08 V the transmission gate has a dead zone near mid-rail.
XCdc  tin na cap_cmim w=26u l=26u ; 1 pF, 65 ohm
XRdc  na  vch vss rppd w=0.5u l=19u ; 10 kOhm bias feed
* vch divider, test mode only
XMpch vct tonb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRch1 vct vch vss rppd w=0.5u l=115u ; 60 kOhm
XRch2 vch vss vss rppd w=0.5u l=38u ; 20 kOhm

* SWITCHES
* NMOS, drain on ci
XMsw  ci  g   na  vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* PMOS: conducts near positive peaks
XMswp ci  tonb na vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* off shunt, sized for NF
XMsh  ci  tonb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* COUPLER
* Cinj is the whole off load on rfin and the input match is tuned with it: resize the two together.
XCinj rfin ci cap_cmim w=8u l=8u ; 97 fF, about -30 dB

.ends lna_inject

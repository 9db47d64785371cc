* lna_inject: the test injection path of Dawlet. The tester's tone on tin is DC-blocked (Cdc) into an NMOS
* switch whose channel is held at vss by Rdc (design review R8): with its gate at vdd the switch has the
* full supply of overdrive at every corner, and its on-resistance sits in series with the coupler's
* reactance, so its change over the tone's swing moves the injected level only in second order.
* The coupler Cinj then puts the tone onto rfin. Off (tm=0): the switch is open and the shunt holds the
* coupler's inner node ci at vss, so that rfin sees little more than Cinj to vss.
* tin: from the tin pad; rfin: the amplifier's input pad node; tm: test-mode pin (CMOS, static).
.subckt lna_inject tin rfin tm vdd vss

* ---- Own gates: tmb = !tm (drives the shunt), tmi = tm buffered (drives the switch).
XMi1n tmb tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p tmb tm  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n tmi tmb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p tmi tmb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- DC block: 14 x 14 um cmim, about 0.3 pF (220 ohm at 2.44 GHz), large beside the coupler.
XCdc  tin na cap_cmim w=14u l=14u
* Rdc: about 10 kohm holds the switch's channel at vss (50 times the DC block's reactance).
XRdc  na  vss vss rppd w=0.5u l=19u
* Switch: 10 um, 4 fingers: about 40 ohm on at ss_cold, against the coupler's 1.6 kohm reactance.
XMsw  na  tmi ci  vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Shunt: holds ci at vss when off; 2 um (0.2 kohm) is small beside Cinj's reactance.
XMsh  ci  tmb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- Coupler: 8 x 8 um cmim, about 97 fF, top plate on rfin: with the 25 ohm at rfin it couples
* about -29 dB, and it is the whole of the off load on rfin.
XCinj rfin ci cap_cmim w=8u l=8u

* ---- Estimated wire loads.
XCw_tmb tmb vss cparasitic c=1f
XCw_tmi tmi vss cparasitic c=1f
* na: from the tin pad's exit to the switch, about 60 um of upper metal:
XCw_na  na  vss cparasitic c=3f
* ci: switch to coupler, a few um:
XCw_ci  ci  vss cparasitic c=1f
.ends lna_inject

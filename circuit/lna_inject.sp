* lna_inject: the test injection path of Dawlet. The tester's tone on tin is DC-blocked (Cdc) into an NMOS
* switch whose channel is held at vss by Rdc (design review R8), then the cmim coupler Cinj puts it onto rfin.
* The switch's channel at vss keeps a full supply of gate drive at every corner: at the upper test level
* (0.5 V of EMF, about 0.43 V peak on na) a transmission gate with its channel at vdd/2 would pass through the
* dead zone between the two thresholds at ss_cold (1.08 V: a 10 um pair there is tens of kOhm, dc sweep of
* this session), while a PMOS beside this NMOS would never conduct. So this first cut switches with a single
* NMOS (R8: "a switch whose channel sits at a defined DC level"), where the specification names a
* transmission gate: an open item in signoff/pending (inject_transmission_gate). Its gate is bootstrapped
* through Rg, and its 16 to 18 ohm sit in series with the coupler's 0.67 kOhm, so the injected level moves
* only in second order (R/X) over the tone's swing.
* Off (tm=0): the switch is open and the shunt Msh holds the coupler's inner node ci at vss, so that rfin sees
* Cinj to vss (the amplifier's input match is tuned with it) in series with the shunt's 62 ohm.
* tin: from the tin pad; rfin: the amplifier's input pad node; tm: test-mode pin (CMOS, static).
* Junction areas from fingers, the kit's formulas (sg13g2_moslv_mod.lib), z1 = 0.34 um, z2 = 0.38 um:
*   ng odd:  as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   ng even: as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2+(ng-2)/2) + 2*z1 + (ng-2)/2*z2),
*            pd = (wf + z2)*ng; the drain (inner strips) on the small-signal side.
.subckt lna_inject tin rfin tm vdd vss

* ---- Own gate: tmb = !tm drives the shunt; minimum static CMOS (the pins are static), run from vdl, a quiet
* copy of vdd: the core's vdd carries about as much 2.44 GHz as rfin, and a gate held high from it would put
* that onto the shunt's gate and through its tens of fF into ci and the coupler, a path from the amplifier's
* supply back to its input. The gate draws no static current: Rdl (about 20 kOhm) into Cdl (26 x 26 um, 1 pF,
* 65 ohm at 2.44 GHz) takes 50 dB off.
XRdl  vdd vdl vss rppd w=0.5u l=38u
XCdl  vdl vss cap_cmim w=26u l=26u
XMi1n tmb tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p tmb tm  vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The switch's gate g comes from the tm pin through Rg (about 20 kOhm): at 2.44 GHz the gate then follows the
* channel through the switch's own 70 fF of gate capacitance (0.95 of na's swing at tt, AC run: a
* bootstrapped gate, so vgs and the on-resistance hardly move with the tone), and Cgt (1 pF, 65 ohm) at Rg's
* pin end keeps that swing off the tm wiring (0.3 % of na's swing, about 1 mV at the upper level). Off, the
* gate sits at vss through Rg.
XCgt  tm  vss cap_cmim w=26u l=26u
XRg   tm  g   vss rppd w=0.5u l=38u
* ---- DC block: 26 x 26 um cmim, 1 pF (65 ohm at 2.44 GHz), small in series with the coupler's 0.67 kOhm;
* tin stays a high impedance to the tester's 50 ohm, so v(tin) is about the tester's EMF.
XCdc  tin na cap_cmim w=26u l=26u
* Rdc: about 10 kOhm holds the switch's channel at vss; 15 times the path's 0.7 kOhm, so it takes about
* 1 % of the tone.
XRdc  na  vss vss rppd w=0.5u l=19u
* Switch: 40 um in 8 fingers of 5 um: 16 ohm on at tt, 18 ohm at ss_cold with its channel at 0 V (op, this
* session), and its gate bootstrapped (above); R/X about 0.03, so the injected level moves by 0.005 to
* 0.01 dB from the lower to the upper level at tt, ss_cold and ff_cold (testmode bench; R8 wants 0.05 dB).
* Drain (inner strips) on ci, the coupler's side.
XMsw  ci  g   na  vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* Shunt: holds ci at vss when off. 10 um (62 ohm at tt): Cinj in series with R to vss is a conductance
* (omega Cinj)^2 R at rfin, about 7 kOhm at 62 ohm, under 0.03 dB of noise figure from 50 ohm. (The first
* cut's 2 um, about 0.3 kOhm, made it 1.4 kOhm: 0.1 dB of NF and 0.09 dB of S21, sparam and noise at tt.)
XMsh  ci  tmb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* ---- Coupler: 8 x 8 um cmim, about 97 fF (0.67 kOhm at 2.44 GHz), top plate (PLUS) on rfin: into the
* 25 ohm at rfin (50 ohm source or termination against the matched input) it couples about -30 dB from
* tin (0.033 at tt, with the DC block and switch in series), and it is the whole of the off load on rfin
* (the amplifier's input match is tuned with it, so it was not enlarged for more coupling).
XCinj rfin ci cap_cmim w=8u l=8u

* ---- Estimated wire loads (about 0.05 fF/um of lower metal plus via stacks; cmim bottom plates to the
* substrate are about 0.0065 fF/um^2, under 0.5 fF here, and are in these figures).
XCw_tmb tmb vss cparasitic c=1f
XCw_g   g   vss cparasitic c=1f
XCw_vdl vdl vss cparasitic c=2f
* na: from the tin pad's exit to the switch, about 60 um of upper metal:
XCw_na  na  vss cparasitic c=3f
* ci: switch to coupler and shunt, a few um:
XCw_ci  ci  vss cparasitic c=1f
.ends lna_inject

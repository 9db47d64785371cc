* lna_inject: the test injection path of Dawlet. The tester's tone on tin is DC-blocked (Cdc) into a
* transmission gate (NMOS Msw and PMOS Mswp, complementary gates) whose channel sits at vch, a quarter of vdd
* (design review R8, R23), then the cmim coupler Cinj puts it onto rfin.
* The channel's DC level: with both gates at the rails, the pair (40 um NMOS with 80 um PMOS) has a dead zone at
* 0.45 to 0.65 V of channel voltage at ss_cold, 1.08 V (1.8 kOhm at 0.55 V against 21 ohm at 0.05 V; dc sweep
* of 2026-12-25), so a channel centred between the rails would sit in it. At a quarter of vdd (0.26 to 0.32 V)
* the upper test level (about 0.43 V peak on na) swings the channel from about -0.15 to +0.7 V: the NMOS, its
* gate bootstrapped (Rg, below) so that its vgs holds about vdd - vch over the cycle, conducts throughout, and
* the PMOS, its gate held at vss (tonb, decoupled by Cgp), takes over part of the conduction near the positive
* peaks, where the NMOS's threshold rises with its source (body at vss): 7 to 9 % of the switch's conductance
* there at the four corners (schematic run with device probes). A channel at vss kept the PMOS off (0.1 % at
* the peaks); a wider PMOS (40 or 80 um) took more share but its well junctions on na and ci compressed the
* injection more (0.031 and 0.037 dB at ff_cold and tt in the input-tap transient, against 0.020 dB with
* 20 um).
* The switch's 25 to 80 ohm sit in series with the coupler's 0.67 kOhm, so the injected level moves only in
* second order (R/X) over the tone's swing: 0.007 to 0.023 dB from the lower to the upper level at the four
* corners (R8 wants 0.05 dB; testmode bench, schematic).
* Off (en=0 or tm=0): both switches open, vch at vss, and the shunt Msh holds the coupler's inner node ci
* at vss, so that rfin sees Cinj to vss (the amplifier's input match is tuned with it) in series with the
* shunt's 62 ohm.
* tin: from the tin pad; rfin: the amplifier's input pad node; en, tm: enable and test-mode pins (CMOS,
* static; their weak pulls are in lna_pdsw and lna_detector).
* Junction areas from fingers, the kit's formulas (sg13g2_moslv_mod.lib), z1 = 0.34 um, z2 = 0.38 um:
*   ng odd:  as = ad = wf*(z1 + (ng-1)/2*z2),  ps = pd = 2*(wf*((ng-1)/2+1) + z1 + (ng-1)/2*z2)
*   ng even: as = wf*(2*z1 + (ng-2)/2*z2), ad = wf*z2/2*ng, ps = 2*(wf*(2+(ng-2)/2) + 2*z1 + (ng-2)/2*z2),
*            pd = (wf + z2)*ng; the drain (inner strips) on the small-signal side.
.subckt lna_inject tin rfin en tm vdd vss

* ---- Own gates: tonb = NAND(en, tm), ton = !tonb: the switch is on only when enabled and in test mode (R18).
* Minimum static CMOS (the pins are static), run from vdl, a quiet copy of vdd: the core's vdd carries about as
* much 2.44 GHz as rfin, and a gate held high from it would put that onto the switches' gates and through
* their tens of fF into ci and the coupler, a path from the amplifier's supply back to its input. The gates
* draw no static current: Rdl (about 20 kOhm) into Cdl (26 x 26 um, 1 pF, 65 ohm at 2.44 GHz) takes 50 dB off.
XRdl  vdd vdl vss rppd w=0.5u l=38u
XCdl  vdl vss cap_cmim w=26u l=26u
XMa1n tonb en  nx  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa2n nx   tm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa1p tonb en  vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2p tonb tm  vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1n ton  tonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p ton  tonb vdl vdl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The NMOS switch's gate g comes from ton through Rg (about 20 kOhm): at 2.44 GHz the gate then follows the
* channel through the switch's own 70 fF of gate capacitance (0.95 of na's swing at tt, AC run: a
* bootstrapped gate, so its vgs and on-resistance hardly move with the tone), and Cgt (1 pF, 65 ohm) at Rg's
* driven end keeps that swing off ton. Off, the gate sits at vss through Rg.
XCgt  ton vss cap_cmim w=26u l=26u
XRg   ton g   vss rppd w=0.5u l=38u
* The PMOS switch's gate is tonb itself, held at vss when on; Cgp (1 pF) holds it there at 2.44 GHz against
* the PMOS's gate-channel capacitance (about 30 fF), so that its vsg follows the channel.
XCgp  tonb vss cap_cmim w=26u l=26u
* ---- DC block: 26 x 26 um cmim, 1 pF (65 ohm at 2.44 GHz), small in series with the coupler's 0.67 kOhm;
* tin stays a high impedance to the tester's 50 ohm, so v(tin) is about the tester's EMF.
XCdc  tin na cap_cmim w=26u l=26u
* Rdc: about 10 kOhm holds the channel at vch; 15 times the path's 0.7 kOhm, so it takes about 1 % of the tone.
XRdc  na  vch vss rppd w=0.5u l=19u
* vch: a quarter of vdd while on, from Rch1 (about 60 kOhm) over Rch2 (about 20 kOhm), 15 uA in test mode only
* (Mpch, gated by tonb); vss while off.
XMpch vct tonb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRch1 vct vch vss rppd w=0.5u l=115u
XRch2 vch vss vss rppd w=0.5u l=38u
* NMOS switch: 40 um in 8 fingers of 5 um: 23 to 36 ohm over the cycle at tt, up to 80 ohm at the positive
* peaks at ss_cold, with its channel at vch. Drain (inner strips) on ci, the coupler's side.
XMsw  ci  g   na  vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* PMOS switch: 20 um in 4 fingers of 5 um, body at vdd: off at the channel's DC level (vsg = vch), it conducts
* near the positive peaks of the tone (above). Drain on ci.
XMswp ci  tonb na vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* Shunt: holds ci at vss when off. 10 um (62 ohm at tt): Cinj in series with R to vss is a conductance
* (omega Cinj)^2 R at rfin, about 7 kOhm at 62 ohm, under 0.03 dB of noise figure from 50 ohm. (The first
* cut's 2 um, about 0.3 kOhm, made it 1.4 kOhm: 0.1 dB of NF and 0.09 dB of S21, sparam and noise at tt.)
XMsh  ci  tonb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* ---- Coupler: 8 x 8 um cmim, about 97 fF (0.67 kOhm at 2.44 GHz), top plate (PLUS) on rfin: into the
* 25 ohm at rfin (50 ohm source or termination against the matched input) it couples about -30 dB from
* tin (0.033 at tt, with the DC block and switch in series), and it is the whole of the off load on rfin
* (the amplifier's input match is tuned with it, so it was not enlarged for more coupling).
XCinj rfin ci cap_cmim w=8u l=8u

.ends lna_inject

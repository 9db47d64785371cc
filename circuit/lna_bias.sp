* lna_bias: current-mirror bias of M1 (Dawlet).
* iref: the bench's 100 uA enters here; g: M1's gate (through Rfeed); nbias: decoupled mirror node
* (also the reference of the detector's sink); vdd, vss: core supply.
* MB1 is a replica of M1 at 1:60 (2 of M1's 3.3 um fingers: a ratio, so fingers of one device
* kind are enough; M1 and MB1 are separate instances in different blocks). R12: MB1 runs at M1's
* drain voltage: MB2 is a 1:60 replica of the cascode M2 with its gate at vdd, so MB1's drain sits at
* vdd - Vgs2 at M2's current density, as M1's does. The diode loop closes through the follower MF
* (X to Y), which shifts down by its Vgs so that MB2 stays saturated.
* Junction areas as in lna_stage (kit's formulas from fingers; z1 = 0.34u, z2 = 0.38u).
.subckt lna_bias iref g nbias vdd vss
.param z1=0.34u z2=0.38u
.param wf1=3.3u ngb=2
* MB1: M1's replica, 2 x 3.3 um.
XMB1 d y vss vss sg13_lv_nmos w={wf1*ngb} l=0.13u ng={ngb}
+ as={wf1*(2*z1+(ngb-2)/2*z2)} ad={wf1*z2/2*ngb}
+ ps={2*(wf1*(2+(ngb-2)/2)+2*z1+(ngb-2)/2*z2)} pd={(wf1+z2)*ngb}
* MB2: M2's replica, 2 x 3.3 um, gate at vdd (M2's gate is at vdd in DC through its rppd).
XMB2 iref vdd d vss sg13_lv_nmos w={wf1*ngb} l=0.13u ng={ngb}
+ as={wf1*(2*z1+(ngb-2)/2*z2)} ad={wf1*z2/2*ngb}
+ ps={2*(wf1*(2+(ngb-2)/2)+2*z1+(ngb-2)/2*z2)} pd={(wf1+z2)*ngb}
* MF: follower X -> Y; 1 um / 1 um at about 20 uA for a large Vgs, to hold iref above MB2's source.
XMF vdd iref y vss sg13_lv_nmos w=1u l=1u ng=1
+ as={1u*2*z1} ad={1u*2*z1} ps={2*(1u+2*z1)} pd={2*(1u+2*z1)}
* Follower's sink: 25 kOhm rppd (about 20 uA at Y = 0.5 V).
XRsf y vss vss rppd w=0.5u l=48u
* Loop compensation: 1 pF at X makes it the dominant pole (gm_MB1/C about 190 MHz).
XCx iref vss cap_cmim w=26u l=26u
* Mirror node filter: Y -> 50 kOhm -> nbias with 2 pF (1.6 MHz): bias noise off the gate at RF.
XRf y nbias vss rppd w=0.5u l=96u
XCnb nbias vss cap_cmim w=37u l=37u
* RF feed into M1's gate: 20 kOhm rppd (noise 4kT/R into the gate, counted in .noise).
XRfeed nbias g vss rppd w=0.5u l=38u
* Estimated wire loads.
XCw_x    iref  vss cparasitic c=10f ; iref pin route to MB2 and MF
XCw_y    y     vss cparasitic c=5f  ; MB1 gate, MF source
XCw_d    d     vss cparasitic c=3f  ; MB1-MB2 junction, short
XCw_nb   nbias vss cparasitic c=20f ; nbias route to Rfeed, pdsw and the detector's sink
.ends lna_bias

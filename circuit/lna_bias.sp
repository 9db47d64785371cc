* lna_bias: replica bias of M1
.subckt lna_bias iref vcg g nbias vdd vss
* diffusion strip widths: end, shared
.param z1=0.34u z2=0.38u
* M1's finger, replica's fingers
.param wf1=3.3u ngr=4

* REFERENCE INPUT
* iref drives an NMOS diode: the pin sits one Vgs above vss, in reach of a source on the same supply.
* MN0: near weak inversion, long
XMN0 f0 iref vss vss sg13_lv_nmos w=40u l=4u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
* cascodes: equal Vds for copies
XMNc0 iref vc f0 vss sg13_lv_nmos w=40u l=1u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
* MNr, MNc: 1:1 into MB3
XMNr f iref vss vss sg13_lv_nmos w=40u l=4u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
XMNc e vc f vss sg13_lv_nmos w=40u l=1u ng=4
+ as={10u*(2*z1+z2)} ad={10u*z2*2} ps={2*(10u*3+2*z1+z2)} pd={(10u+z2)*4}
* MNt: 1:10, small for leakage
XMNt pt iref vss vss sg13_lv_nmos w=4u l=4u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
* cascode bias vc, 10 uA
XMNcb vc vc vss vss sg13_lv_nmos w=1u l=2u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}

* REPLICA
* Four fingers, not two: the comparison adds MB2's and MB3's mismatch to MB1's.
* MB2: M2 at 1:30
XMB2 vdd vcg d vss sg13_lv_nmos w={wf1*4} l=0.13u ng=4
+ as={wf1*(2*z1+z2)} ad={wf1*z2*2} ps={2*(wf1*3+2*z1+z2)} pd={(wf1+z2)*4}
* MB1: M1 at 1:30
XMB1 d y vss vss sg13_lv_nmos w={wf1*ngr} l=0.13u ng={ngr}
+ as={wf1*(2*z1+(ngr-2)/2*z2)} ad={wf1*z2/2*ngr}
+ ps={2*(wf1*(2+(ngr-2)/2)+2*z1+(ngr-2)/2*z2)} pd={(wf1+z2)*ngr}
* MB3 sets e, M1's Vds
XMB3 vdd vcg e vss sg13_lv_nmos w={wf1*2} l=0.13u ng=2
+ as={wf1*2*z1} ad={wf1*z2} ps={2*(wf1*2+2*z1)} pd={(wf1+z2)*2}

* LOOP AMPLIFIER A1
* A1 holds d at e
* PMOS pair: at vdd - Vgs(M2), an NMOS pair has no room at ss_cold.
* No start-up circuit: every current derives from iref, and the loop has one stable state.
* tail 40 uA, for slew
XMPtd pt pt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
XMPt  s  pt vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as={8u*2*z1} ad={8u*z2} ps={2*(8u*2+2*z1)} pd={(8u+z2)*2}
* MPc: 10 uA into MNcb
XMPc  vc pt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
* pair: bodies on s
XMPa y e s s sg13_lv_pmos w=32u l=2u ng=4
+ as={8u*(2*z1+z2)} ad={8u*z2*2} ps={2*(8u*3+2*z1+z2)} pd={(8u+z2)*4}
XMPb m d s s sg13_lv_pmos w=32u l=2u ng=4
+ as={8u*(2*z1+z2)} ad={8u*z2*2} ps={2*(8u*3+2*z1+z2)} pd={(8u+z2)*4}
* load mirror, long for gain
XMNm m m vss vss sg13_lv_nmos w=3u l=4u ng=1
+ as={3u*z1} ad={3u*z1} ps={2*(3u+z1)} pd={2*(3u+z1)}
XMNo y m vss vss sg13_lv_nmos w=3u l=4u ng=1
+ as={3u*z1} ad={3u*z1} ps={2*(3u+z1)} pd={2*(3u+z1)}
XCy y vss cap_cmim w=26u l=26u ; dominant pole, 1 pF

* POWER-DOWN
* With vcg at vss, MB2 and MB3 stack off the mirrors' leakage and MPoff turns the tail off.
XMPoff pt vcg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}

* MIRROR NODE FILTER
XRf y nbias vss rppd w=0.5u l=9.5u ; 5 kOhm, 16 MHz
XCnb nbias vss cap_cmim w=37u l=37u ; 2 pF, RF ground
XRfeed nbias g vss rppd w=0.5u l=38u ; 20 kOhm RF feed

.ends lna_bias

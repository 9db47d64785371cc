* lna_stage: inductively degenerated cascode stage
.subckt lna_stage lg g src drn rfout vcg vdd vss ng1=120
* diffusion strip widths: end, shared
.param z1=0.34u z2=0.38u
.param wf1=3.3u

* INPUT DEVICE
* minimum L for fT
XM1 mid g src vss sg13_lv_nmos w={wf1*ng1} l=0.13u ng={ng1}
+ as={wf1*(2*z1+(ng1-2)/2*z2)} ad={wf1*z2/2*ng1}
+ ps={2*(wf1*(2+(ng1-2)/2)+2*z1+(ng1-2)/2*z2)} pd={(wf1+z2)*ng1}

* CASCODE
* Vgs replicated in lna_bias
XM2 drn vcas mid vss sg13_lv_nmos w={wf1*ng1} l=0.13u ng={ng1}
+ as={wf1*(2*z1+(ng1-2)/2*z2)} ad={wf1*z2/2*ng1}
+ ps={2*(wf1*(2+(ng1-2)/2)+2*z1+(ng1-2)/2*z2)} pd={(wf1+z2)*ng1}
* gate RF ground, 8 MHz
XRcas vcg vcas vss rppd w=0.5u l=9.5u
XCcas vcas vss cap_cmim w=52u l=52u

* INPUT DC BLOCK
XCblk g lg cap_cmim w=52u l=52u ; 4 pF, large against Ct

* DRAIN LOAD
* Rd across Ld sets the tank near 410 ohm, so the gain does not follow Ld's Q.
XRd drn vdd vss rppd w=4u l=24u ; 1.5 kOhm, wide for RF
XCout drn rfout cap_cmim w=20u l=20u ; 0.6 pF, output match
* Ro keeps mu above 1 below the band, where Cout blocks and Ld shorts the drain.
XRo rfout vss vss rppd w=0.5u l=4u ; 2 kOhm DC return

* SUPPLY DECOUPLING
XCd1 vdd vss cap_cmim w=60u l=60u ; 5.4 pF each
XCd2 vdd vss cap_cmim w=60u l=60u
XCd3 vdd vss cap_cmim w=60u l=60u
XCd4 vdd vss cap_cmim w=60u l=60u
* Damped branches: bond wire and package ground ring with the array near 0.95 GHz, else mu < 1.
XCd5 vdd dmp5 cap_cmim w=60u l=60u
XRd5 dmp5 vss vss rppd w=10u l=1u ; damping, sqrt(L/C)
XCd6 vdd dmp6 cap_cmim w=60u l=60u
XRd6 dmp6 vss vss rppd w=10u l=1u ; damping, sqrt(L/C)
.ends lna_stage

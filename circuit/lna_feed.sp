* lna_feed: bias feed and power-down pull of a second gate
.subckt lna_feed en nbias g vdd vss
* diffusion strip width
.param z1=0.34u

* RF FEED
* as lna_bias's Rfeed
XRfeed nbias g vss rppd w=0.5u l=38u ; 20 kOhm

* ENABLE INVERTER
XMPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
XMNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}

* POWER-DOWN CLAMP
* as lna_pdsw's on the first gate
XMSg g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}
.ends lna_feed

* lna_pdsw: bias power-down switch
.subckt lna_pdsw en iref nbias g vcg vdd vss
* diffusion strip width
.param z1=0.34u

* PIN PULL-DOWN
* 60 um long: under 1 uA from a driver holding en high, and a floating en is power-down.
XMNl en vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1
+ as={0.15u*z1} ad={0.15u*z1} ps={2*(0.15u+z1)} pd={2*(0.15u+z1)}

* ENABLE INVERTER
XMPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
XMNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}

* CASCODE GATE DRIVER
* vcg goes to vss in power-down, so that M2 stacks off M1's leakage.
* pull-up, 20 ns through Rcas
XMPc vcg enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as={2u*z1} ad={2u*z1} ps={2*(2u+z1)} pd={2*(2u+z1)}
XMNc vcg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}

* POWER-DOWN CLAMPS
* nbias: discharges 2 pF
XMSn nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
* g: small, RF node
XMSg g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}
* iref: 200 ohm on
XMSi iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
.ends lna_pdsw

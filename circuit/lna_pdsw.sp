* lna_pdsw: power-down switch of the amplifier's bias (Dawlet).
* en low: nbias and g pulled to vss, iref held near vss, every leg off (under 1 uA from vdd).
* en high: the three switches are off; each loads its node with a few fF and nA of leakage.
* Junction areas from fingers (one finger: as = ad = w*2*z1, ps = pd = 2*(w + 2*z1), z1 = 0.34u).
.subckt lna_pdsw en iref nbias g vdd vss
.param z1=0.34u
* Own inverter for en: enb = not en.
XMPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*2*z1} ad={1u*2*z1} ps={2*(1u+2*z1)} pd={2*(1u+2*z1)}
XMNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*2*z1} ad={0.5u*2*z1} ps={2*(0.5u+2*z1)} pd={2*(0.5u+2*z1)}
* nbias to vss: 1 um discharges the 2 pF mirror node in well under 1 us.
XMSn nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as={1u*2*z1} ad={1u*2*z1} ps={2*(1u+2*z1)} pd={2*(1u+2*z1)}
* g to vss: small (0.5 um), its drain is on the RF gate node.
XMSg g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*2*z1} ad={0.5u*2*z1} ps={2*(0.5u+2*z1)} pd={2*(0.5u+2*z1)}
* iref to vss: takes the bench's 100 uA at tens of mV (4 um, about 200 Ohm on).
XMSi iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+ as={4u*2*z1} ad={4u*2*z1} ps={2*(4u+2*z1)} pd={2*(4u+2*z1)}
* Estimated wire loads.
XCw_en  en  vss cparasitic c=5f ; en pin route
XCw_enb enb vss cparasitic c=5f ; inverter output to the three gates
.ends lna_pdsw

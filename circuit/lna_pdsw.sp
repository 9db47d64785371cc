* lna_pdsw: power-down switch of the amplifier's bias (Dawlet).
* en: the enable pin (CMOS, static); iref, nbias, g: the bias's pin, mirror node and M1's gate;
* vcg: the cascode gate's supply (lna_stage: through its 5 kOhm rppd into 4 pF); vdd, vss: core supply.
* en high: the three switches are off, each loading its node with a few fF and nA of leakage, and vcg
* is at vdd through the driver's PMOS (no DC current flows into vcg).
* en low (power-down, design review R18): nbias and g pulled to vss, the bench's reference taken at
* tens of mV (every mirror in lna_bias off), and vcg at vss, so that M2 is off as well as M1: the stack
* M2 over M1 leaks as an off device with a negative Vgs (M1's leakage alone was 0.88 uA at ff, 1.32 V,
* 85 C). The test circuits are gated by en in their own blocks.
* en floating (R19): the weak pull-down MNl holds it low: power-down.
* Junction areas from fingers, the kit's formulas for one finger (sg13g2_moslv_mod.lib):
*   as = ad = w*z1, ps = pd = 2*(w + z1), z1 = 0.34 um.
.subckt lna_pdsw en iref nbias g vcg vdd vss
.param z1=0.34u
* Weak pull-down on the pin: 0.15 um by 60 um with its gate at vdd, 0.23 uA (ss, 85 C, 1.08 V) to
* 0.69 uA (ff, -40 C, 1.32 V) from a driver holding en high (dc runs of 2026-12-25), against
* pA of gate leakage on the pin when it floats.
XMNl en vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1
+ as={0.15u*z1} ad={0.15u*z1} ps={2*(0.15u+z1)} pd={2*(0.15u+z1)}
* Own inverter for en: enb = not en.
XMPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
XMNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}
* vcg driver: vcg = not enb. The PMOS holds vcg at vdd with no DC load (Rcas feeds a gate); 2 um charges
* the cascode's 4 pF through Rcas (5 kOhm, 20 ns) with its own resistance well under Rcas. The NMOS
* discharges it in power-down; 1 um.
XMPc vcg enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as={2u*z1} ad={2u*z1} ps={2*(2u+z1)} pd={2*(2u+z1)}
XMNc vcg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
* nbias to vss: 1 um discharges the 2 pF mirror node in well under 1 us.
XMSn nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as={1u*z1} ad={1u*z1} ps={2*(1u+z1)} pd={2*(1u+z1)}
* g to vss: small (0.5 um), its drain is on the RF gate node.
XMSg g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as={0.5u*z1} ad={0.5u*z1} ps={2*(0.5u+z1)} pd={2*(0.5u+z1)}
* iref to vss: takes the bench's 100 uA at tens of mV (4 um, about 200 Ohm on), so that MN0 and its
* copies in lna_bias are off.
XMSi iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+ as={4u*z1} ad={4u*z1} ps={2*(4u+z1)} pd={2*(4u+z1)}
.ends lna_pdsw

* lna_damp: damped supply decoupling of the differential core
.subckt lna_damp vdd vss
* Two stages' decoupling rings with the package's wires near 0.45 GHz: undamped, the common mode's mu < 1.

* DAMPED BRANCHES
* 38 ohm each: 10 ohm across 21.6 pF
XCd1 vdd dmp1 cap_cmim w=60u l=60u
XRd1 dmp1 vss vss rppd w=10u l=1.2u
XCd2 vdd dmp2 cap_cmim w=60u l=60u
XRd2 dmp2 vss vss rppd w=10u l=1.2u
XCd3 vdd dmp3 cap_cmim w=60u l=60u
XRd3 dmp3 vss vss rppd w=10u l=1.2u
XCd4 vdd dmp4 cap_cmim w=60u l=60u
XRd4 dmp4 vss vss rppd w=10u l=1.2u
.ends lna_damp

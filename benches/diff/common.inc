* DIFFERENTIAL BENCH HARNESS
* tt, for runs by hand
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tm2_rsh=0.011 tm1_rsh=0.018

* Each bench places both at its top level, where signoff rewrites the probes' paths.
.include ../../circuit/dawlet_diff_core.sp
.include ../../circuit/dawlet_diff_offcore.sp

.include ../supply.inc

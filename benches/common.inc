* Common bench harness for Dawlet, included by every bench.
* The kit's models at the typical corner, for running a deck by hand; the sign-off tool drops these
* .lib lines and loads the corner's own, and sets vdd, tm2_rsh and tm1_rsh after the deck's lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tm2_rsh=0.011 tm1_rsh=0.018

* The drawn core and what sits outside it (spirals and pads). Each bench instantiates both at its top
* level (design review R24: signoff rewrites a probe path only from the listed cell's own instance):
*   Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
*   Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore
.include ../circuit/dawlet_core.sp
.include ../circuit/dawlet_offcore.sp

* The supply behind its bond wire and the bias reference's source (supply.inc).
.include supply.inc

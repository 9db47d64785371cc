* Common bench harness for Dawlet, included by every bench.
* The kit's models at the typical corner, for running a deck by hand; the sign-off tool drops these
* .lib lines and loads the corner's own, and sets vdd, tm2_rsh and tm1_rsh after the deck's lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tm2_rsh=0.011 tm1_rsh=0.018

* The macro with its spirals and pads.
.include ../circuit/dawlet.sp

* Supply: an ideal source behind a bond wire, 1 nH with 0.5 ohm (design review R5); vss is the ports' reference.
Vsup vsup 0 dc {vdd}
Rbond vsup vbond 0.5
Lbond vbond vdd 1n

* Bias reference current from the bench into pin iref, from its own source at the supply's level,
* so that power can count it and the power-down current can leave it out.
Vibias vibias 0 dc {vdd}
Iref vibias iref dc 100u

* dawlet_core: the drawn core of Dawlet, every MOS, resistor and capacitor, the five blocks wired.
* rfin: RF input pad node (Lg's outer end, injection coupler, input tap); lg: Lg's core end, into the DC block;
* g: M1's gate (bias feed enters here); src: M1's source, to Ls; drn: cascode drain, to Ld; rfout: 50 ohm output.
* tin: test injection input; vdet, vdetref: detector outputs; en, tm, tap: CMOS mode pins; iref: bench bias.
* No estimated wire loads here or in the blocks (design review R25): the core is drawn (layout/core.py), and
* the macro's rows run on its extraction (make extracted).
.include lna_stage.sp
.include lna_bias.sp
.include lna_pdsw.sp
.include lna_inject.sp
.include lna_detector.sp

.subckt dawlet_core rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vss
Xstage lg g src drn rfout vcg vdd vss lna_stage
Xbias  iref vcg g nbias vdd vss lna_bias
Xpdsw  en iref nbias g vcg vdd vss lna_pdsw
Xinj   tin rfin en tm vdd vss lna_inject
Xdet   rfin rfout vdet vdetref en tm tap nbias vdd vss lna_detector
.ends dawlet_core

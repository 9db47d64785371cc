* dawlet_core: the drawn core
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

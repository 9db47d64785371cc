* dawlet: the macro for users. The drawn core (dawlet_core.sp) with what sits outside it
* (dawlet_offcore.sp: the spirals Lg, Ls, Ld as 2-pi models and the RF pads). vssls is the source
* spiral's own ground pad, bonded apart from vss (design review R16).
.include dawlet_core.sp
.include dawlet_offcore.sp

.subckt dawlet rfin rfout tin vdet vdetref en tm tap iref vdd vss vssls
Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vss dawlet_core
Xoff  rfin lg src drn rfout tin vdd vss vssls dawlet_offcore
.ends dawlet

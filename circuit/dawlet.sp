* dawlet: the macro for users. The drawn core (dawlet_core.sp) with what sits outside it
* (dawlet_offcore.sp: the spirals Lg, Ls, Ld as 2-pi models and the RF pads).
.include dawlet_core.sp
.include dawlet_offcore.sp

.subckt dawlet rfin rfout tin vdet vdetref en tm tap iref vdd vss
Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vss dawlet_core
Xoff  rfin lg src drn rfout tin vdd vss dawlet_offcore
.ends dawlet

* dawlet: the macro for users
.include dawlet_core.sp
.include dawlet_offcore.sp

* vssls: Ls's own ground pad
.subckt dawlet rfin rfout tin vdet vdetref en tm tap iref vdd vss vssls
Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vss dawlet_core
Xoff  rfin lg src drn rfout tin vdd vss vssls dawlet_offcore
.ends dawlet

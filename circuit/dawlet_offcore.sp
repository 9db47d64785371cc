* dawlet_offcore: spirals and RF pads
* models from make models
.include ../build/models/lg.sp
.include ../build/models/ls.sp
.include ../build/models/ld.sp
.include ../build/models/pad.sp

.subckt dawlet_offcore rfin lg src drn rfout tin vdd vss vssls
* SPIRALS
* a outer, b core end
XLg rfin lg  vss spiral_lg
* Ls has its own ground pad, vssls: a shared vss put ground bounce into the gate-source loop.
XLs vssls src vss spiral_ls
XLd vdd  drn vss spiral_ld
* RF PADS
XPin  rfin  vss pad_rf
XPout rfout vss pad_rf
XPtin tin   vss pad_rf
.ends dawlet_offcore

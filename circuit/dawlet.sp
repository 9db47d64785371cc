* dawlet: the macro. The drawn core with the off-core spirals Lg (rfin-lg), Ls (src-vss), Ld (vdd-drn)
* and the RF pads on rfin, rfout and tin. The spiral and pad models are written by make into build/models/
* by tools/spiral.py and tools/pad.py (2-pi models, leads to the core included).
.include dawlet_core.sp
.include ../build/models/lg.sp
.include ../build/models/ls.sp
.include ../build/models/ld.sp
.include ../build/models/pad.sp

.subckt dawlet rfin rfout tin vdet vdetref en tm tap iref vdd vss
Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vss dawlet_core
* Spirals: a is the outer (pad or supply) end, b the core end; the substrate is vss.
XLg rfin lg  vss spiral_lg
XLs vss  src vss spiral_ls
XLd vdd  drn vss spiral_ld
* RF pads, each a capacitance with its own Rsub-Csi network.
XPin  rfin  vss pad_rf
XPout rfout vss pad_rf
XPtin tin   vss pad_rf
.ends dawlet

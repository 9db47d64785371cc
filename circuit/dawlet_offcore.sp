* dawlet_offcore: what sits outside Dawlet's drawn core: the spirals Lg (rfin-lg), Ls (src-vss) and
* Ld (vdd-drn), and the RF pads on rfin, rfout and tin. The spiral and pad models are written by make
* into build/models/ by tools/spiral.py and tools/pad.py (2-pi models, leads to the core included).
* The benches instantiate dawlet_core and this at their top level (design review R24), so that a probe of
* the core's inner nets keeps its path once the core is extracted; circuit/dawlet.sp joins the two for users.
.include ../build/models/lg.sp
.include ../build/models/ls.sp
.include ../build/models/ld.sp
.include ../build/models/pad.sp

.subckt dawlet_offcore rfin lg src drn rfout tin vdd vss
* Spirals: a is the outer (pad or supply) end, b the core end; the substrate is vss.
XLg rfin lg  vss spiral_lg
XLs vss  src vss spiral_ls
XLd vdd  drn vss spiral_ld
* RF pads, each a capacitance with its own Rsub-Csi network.
XPin  rfin  vss pad_rf
XPout rfout vss pad_rf
XPtin tin   vss pad_rf
.ends dawlet_offcore

* dawlet_offcore: what sits outside Dawlet's drawn core: the spirals Lg (rfin-lg), Ls (src-vssls) and
* Ld (vdd-drn), and the RF pads on rfin, rfout and tin. vssls is the degeneration's own ground return, a
* pad of its own bonded apart from vss (design review R16): through a shared vss, the supply and output
* currents' bounce on the package's ground entered the gate-source loop (package bench: mu -0.99 at
* ff_cold with 0.5 nH of ground; docs/design-notes.md). The spiral and pad models are written by make
* into build/models/ by tools/spiral.py and tools/pad.py (2-pi models, leads to the core included).
* The benches instantiate dawlet_core and this at their top level (design review R24), so that a probe of
* the core's inner nets keeps its path once the core is extracted; circuit/dawlet.sp joins the two for users.
.include ../build/models/lg.sp
.include ../build/models/ls.sp
.include ../build/models/ld.sp
.include ../build/models/pad.sp

.subckt dawlet_offcore rfin lg src drn rfout tin vdd vss vssls
* Spirals: a is the outer (pad or supply) end, b the core end; the substrate is vss.
XLg rfin lg  vss spiral_lg
XLs vssls src vss spiral_ls
XLd vdd  drn vss spiral_ld
* RF pads, each a capacitance with its own Rsub-Csi network.
XPin  rfin  vss pad_rf
XPout rfout vss pad_rf
XPtin tin   vss pad_rf
.ends dawlet_offcore

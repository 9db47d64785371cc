* two resistors join vb and fg
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRb   vb   fg vss rppd w=0.5u l=38u
XRb2  fg   vb vss rppd w=0.5u l=38u
XRbr  vb   fgr vss rppd w=0.5u l=38u
.ends lna_detector

* two resistors join vb and hi
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRhi  vb   hi vss rppd w=0.5u l=1u
XRhi2 hi   vb vss rppd w=0.5u l=1u
XRho  vb   ho vss rppd w=0.5u l=1u
.ends lna_detector

* the reference follower's gate resistor is gone
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRhi  vb   hi vss rppd w=0.5u l=1u
.ends lna_detector

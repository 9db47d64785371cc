* the reference follower's gate resistor is gone
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRb   vb   fg vss rppd w=0.5u l=38u
.ends lna_detector

* hierarchical netlist: the detector block holds the gate resistors; a resistor of the same nets
* outside the block is not one of them
.subckt lna_stage lg g vb fg vss
XRx vb fg vss rppd w=0.5u l=10u
.ends lna_stage
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRb   vb   fg vss rppd w=0.5u l=38u
XRf   sf   vdet vss rppd w=4u l=1.5u
XRbr  fgr  vb  vss rppd w=0.5u l=38u
.ends lna_detector

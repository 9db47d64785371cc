* hierarchical netlist: the detector block holds the gate resistors; a resistor of the same nets
* outside the block is not one of them
.subckt lna_stage lg g vb hi vss
XRx vb hi vss rppd w=0.5u l=10u
.ends lna_stage
.subckt lna_detector rfin rfout vdet vdetref vb vss
XRhi  vb   hi vss rppd w=0.5u l=1u
XRf   sf   vdet vss rppd w=4u l=1.5u
XRho  ho   vb vss rppd w=0.5u l=1u
.ends lna_detector

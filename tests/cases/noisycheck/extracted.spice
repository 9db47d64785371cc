* flat extraction: the block's nets carry its instance name
.subckt dawlet_core rfin rfout vdet vdetref vss
X12 xstage_vb xstage_hi vss rppd l=10u w=0.5u b=0
X208 xdet_vb xdet_hi vss rppd l=1u w=0.5u b=0
X287 xdet_ho xdet_vb vss rppd l=1u w=0.5u b=0
X40 vdet xdet_sf vss rppd l=1.5u w=4u b=0
.ends dawlet_core

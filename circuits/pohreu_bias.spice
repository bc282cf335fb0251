* pohreu_bias trial placeholder
.subckt pohreu_bias VDD VSS EN VB1 VB2
XR1 VDD VB1 VSS rhigh w=0.5u l=50u
XR2 VB1 VSS VSS rhigh w=0.5u l=30u
XR3 VDD VB2 VSS rhigh w=0.5u l=10u
XR4 VB2 VSS VSS rhigh w=0.5u l=50u
.ends pohreu_bias

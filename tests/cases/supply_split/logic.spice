.subckt amp_logic A VDD VSS
r1 VDD VSS 120k
.ends

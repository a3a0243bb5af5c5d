.subckt sika_trimdac T0 OUT VDD VSS
xsrc OUT T0 VDD VDD sg13_lv_pmos w=1u l=4u
.ends

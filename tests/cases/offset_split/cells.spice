* A hand-written case for tests/offset_split.test
.subckt sika_ota INP INN OUTP OUTN IBIAS TRIMP TRIMN VDD VSS
X26 tail INP TRIMN tail sg13_lv_pmos w=56u l=0.13u pre_layout=0
X46 TRIMP INN tail tail sg13_lv_pmos w=56u l=0.13u pre_layout=0
X3 VSS IBIAS TRIMN VSS sg13_lv_nmos w=78u l=1u pre_layout=0
X58 TRIMP IBIAS VSS VSS sg13_lv_nmos w=78u l=1u pre_layout=0
X14 VSS IBIAS VCMI VSS sg13_lv_nmos w=6u l=1u pre_layout=0
X20 VCMI VSS cap_cmim l=36.5u w=36.5u
.ends sika_ota
.subckt sika_clockgen CLK PH1 VDD VSS
Xclkbp clkb CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ twice the nmos
.ends sika_clockgen

.subckt other a b
xm9 a a b b sg13_lv_nmos w=1u l=0.13u
.ends
.subckt switch_cell in out en vdd vss
xm1 out g in vss sg13_lv_nmos w=2u l=0.13u
xc1 g vdd cap_cmim w=10u l=10u
xm2 g en vss vss
+ sg13_lv_nmos w=1u l=0.13u
.ends

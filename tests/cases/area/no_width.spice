* a MOS without its width
.subckt top a b vss
xn1 a b vss vss sg13_lv_nmos l=0.13u
.ends

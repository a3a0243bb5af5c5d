* a length that is no number
.subckt top a b vss
xn1 a b vss vss sg13_lv_nmos w=1u l=0.1.3u
.ends

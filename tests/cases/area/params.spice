* a width set by a parameter, its default and an instance's own value
.subckt leg a b vss wn=2
xn a b vss vss sg13_lv_nmos w={wn*1e-6} l=0.3u    ; wn 2: 1.0 x 2.75 = 2.75 um2
.ends
.subckt top a b vss
xdefault a b vss leg
xwide a b vss leg wn=4.25    ; 1.0 x 5 = 5 um2
.ends

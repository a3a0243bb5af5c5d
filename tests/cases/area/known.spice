* two MOS of unequal size, a capacitor, a resistor and a subcircuit placed twice
.subckt pair a b vdd vss
xn1 a b vss vss sg13_lv_nmos w=4u l=0.3u ng=2    ; 2 x 1.0 x 2.75 = 5.5 um2
xp1 a b vdd vdd sg13_lv_pmos w=1u l=1u           $ 1.7 x 1.75 = 2.975 um2
.ends
.subckt top in out vdd vss
xc1 in out cap_cmim w=8.8u l=3.8u    ; 10 x 5 = 50 um2
xr1 out vss vss rppd w=0.6u l=8.8u b=0    ; 1 x 10 = 10 um2
xa in out vdd vss pair
xb out in
+ vdd vss pair
Cwire out vss 5f
.ends

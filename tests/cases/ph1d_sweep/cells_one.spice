* The cells of a sweep test
.subckt sika_clockgen CLK CAL PH1 PH1B PH1D PH1C PH2 PH2B STROBE VDD VSS ph1d_wn=0.8
Xph1dp PH1D ph1dp VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
Xph1dn PH1D ph1dp VSS VSS sg13_lv_nmos w={ph1d_wn*1e-6} l=0.13u ng=1
.ends
.subckt other A B
Xph1dn A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends

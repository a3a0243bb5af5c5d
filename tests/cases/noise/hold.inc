* A hold bench with one of each kind of place for the noise groups
vdd vdd 0 1.2
xota inp inn outp outn vdd 0 sika_ota
xsw inp botp en vdd 0 sika_bootswitch
xdac t0 itrim vdd 0 sika_trimdac
xstand botp gate outp 0 sg13_lv_nmos w=4u l=0.13u
xload outp 0 cap_cmim w=10u l=10u
rjoin inp inn 1 noisy=0

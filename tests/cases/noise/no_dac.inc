* A hold bench with no DAC, whose group is then empty
xota inp inn outp outn vdd 0 sika_ota
xsw inp botp en vdd 0 sika_bootswitch
xstand botp gate outp 0 sg13_lv_nmos w=4u l=0.13u

* A hold bench with no DAC, whose group is then empty
xota inp inn outp outn vdd 0 sika_ota
xsw inp botp en vdd 0 sika_bootswitch

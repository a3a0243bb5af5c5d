* A hold bench that places a cell with no group
xota inp inn outp outn vdd 0 sika_ota
xnew a b sika_newcell

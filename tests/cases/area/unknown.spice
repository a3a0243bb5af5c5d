* a device the rules do not cover
.subckt top a b vss
xq1 a b vss npn13G2 Nx=1
.ends

deck that never averages the supply current
.subckt core IN OUT VDD VSS
xamp IN OUT VDD VSS amp
.ends
.subckt amp A Y VDD VSS
r1 VDD Y 10k
r2 Y VSS 10k
.ends
vdd vdd 0 1.2
xdut in out vdd 0 core
.control
tran 1n 100n
meas tran vout find v(out) at=50n
.endc
.end

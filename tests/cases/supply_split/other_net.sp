deck whose core feeds one block from a net other than its VDD port
.subckt core IN OUT VDD VSS
xamp IN mid VDD VSS amp
xamp2 mid OUT IN VSS amp
.ends
.subckt amp A Y VDD VSS
r1 VDD Y 10k
r2 Y VSS 10k
.ends
vdd vdd 0 1.2
xdut in out vdd 0 core
.control
tran 1n 100n
meas tran idd avg i(vdd) from=20n to=80n
.endc
.end

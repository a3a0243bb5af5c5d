small deck: a core of two blocks on one supply, a bias source and the logic
.subckt core IN OUT VDD VSS
xamp IN mid VDD VSS amp
xbuf mid OUT VSS VDD buf
Cwire OUT VSS 5f
.ends
.subckt amp A Y VDD VSS
r1 VDD Y 10k
r2 Y VSS 10k
.ends
.subckt buf A Y VSS VDD
r1 VDD Y 20k
r2 Y VSS 20k
.ends
vdd vdd 0 1.2
ibias vdd bias 20u
rbias bias 0 1k
xdut in out vdd 0 core
xlogic out vdd 0 amp_logic
.include logic.spice
.control
save v(out) i(vdd)
tran 1n 100n
meas tran idd avg i(vdd) from=20n to=80n
echo "idd_ma = $&idd"
.endc
.end

small deck: a core of two blocks on one supply, a bias source and the logic
.subckt core IN OUT VDD VSS
xamp IN mid vdd_xamp VSS amp
vsup_xamp VDD vdd_xamp 0
xbuf mid OUT VSS vdd_xbuf buf
vsup_xbuf VDD vdd_xbuf 0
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
ibias vdd_ibias bias 20u
vsup_ibias vdd vdd_ibias 0
rbias bias 0 1k
xdut in out vdd 0 core
xlogic out vdd_xlogic 0 amp_logic
vsup_xlogic vdd vdd_xlogic 0
.include logic.spice
.control
save v(out) i(vdd)
save i(v.xdut.vsup_xamp) i(v.xdut.vsup_xbuf) i(vsup_ibias) i(vsup_xlogic)
tran 1n 100n
meas tran idd avg i(vdd) from=20n to=80n
meas tran isplit_xamp avg i(v.xdut.vsup_xamp) from=20n to=80n
meas tran isplit_xbuf avg i(v.xdut.vsup_xbuf) from=20n to=80n
meas tran isplit_ibias avg i(vsup_ibias) from=20n to=80n
meas tran isplit_xlogic avg i(vsup_xlogic) from=20n to=80n
echo "idd_ma = $&idd"
.endc
.end

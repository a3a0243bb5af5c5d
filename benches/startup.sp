sika_track startup: supply and IBIAS ramp from zero, then reset is held 2 us and the search runs
.include $ROOT/spice/sika_track.spice
.include $ROOT/rtl/sika_cal_cosim.spice
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu

* SUPPLY AND REFERENCES
* Every node starts at zero and the supply is up at 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vcm_source vcm_ideal 0 pwl(0 0 100n {vdd/2})
rvcm vcm_ideal vcm 100
ibias vdd ibias pwl(0 0 100n 20u)

* SOURCE IMPEDANCES
vinp insp 0 pwl(0 0 100n {vdd/2})
vinn insn 0 pwl(0 0 100n {vdd/2})
rinp insp inp 50
rinn insn inn 50
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_src clk 50

* RESET
* Held low with CLK running for 2 us after the supply and IBIAS are up.
* Edge n after the release rises at 2075 + 50n ns.
vreset rst_n 0 pwl(0 0 2100n 0 2100.1n {vdd})

* DEVICE UNDER TEST
xdut inp inn outp outn vcm ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd 0 sika_track
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal ready vdd 0 sika_cal_cosim
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
save v(outp) v(outn) v(ready) v(vdd) v(vcm_ideal)
* Time steps are bounded at 1 ns, twice the sine bench's bound, which moved
* the held values by under 0.01 mV
tran 100p 2.66u 0 1n uic

* COMMON MODE 2 US AFTER THE RAMP
* Read at the end of the hold of that cycle
let cm = (v(outp) + v(outn)) / 2 - v(vcm_ideal)
meas tran cm_at find cm at=2099.5n
let cm_error_mv = abs(cm_at) * 1e3
echo "cm_error_mv = $&cm_error_mv"

let vd = v(outp) - v(outn)

* SEARCH AFTER START-UP
meas tran supply find v(vdd) at=2u
let half = supply / 2
meas tran ready_at when v(ready)=$&half rise=1
let cycles = floor((ready_at - 2125n) / 50n) + 1
echo "ready_cycles = $&cycles"
meas tran held10 find vd at=2599.5n
meas tran held11 find vd at=2649.5n
let offset_mv = (held10 + held11) * 1e3 / 2
echo "offset_mv = $&offset_mv"
.endc
.end

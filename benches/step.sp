sika_track step: full-scale input, the hold of edge 10 stretched to 200 ns
.include $ROOT/spice/sika_track.spice
.include $ROOT/rtl/sika_cal_cosim.spice
.include $ROOT/benches/fixture.inc
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12

* STIMULUS
* Edge n after the release of reset rises at 75 + 50n ns. The hold of
* edge 10 starts at 575 ns and lasts until 800 ns.
vclock clock 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vstretch stretch 0 pwl(0 0 575n 0 575.1n {vdd} 800n {vdd} 800.1n 0)
bclk clk_src 0 v = max(v(clock), v(stretch))
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 100n 0 100.1n {vdd})
vinp insp 0 {vdd/2+0.2}
vinn insn 0 {vdd/2-0.2}

.control
save v(outp) v(outn) v(ready) v(vdd) v(clk) v(xdut.ph1d) v(xdut.ph1c)
tran 20p 850n

meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran ready_at when v(ready)=$&half rise=1
let cycles = floor((ready_at - 125n) / 50n) + 1
echo "ready_cycles = $&cycles"

* HOLD FOR THE POST
* Settling counts from the middle of CLK's rise to the final value at 200 ns
let vd = v(outp) - v(outn)
set wr_singlescale
wrdata hold.txt vd
echo "575.05e-9 775.05e-9" > window.txt
wrdata digital.txt v(vdd) v(clk) v(xdut.ph1d) v(xdut.ph1c)
.endc
.end

sika_track calibrate: reset, offset search, READY and two held samples of a zero input
.include $ROOT/spice/sika_track.spice
.include $ROOT/rtl/sika_cal_cosim.spice
.include $ROOT/benches/fixture.inc
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu

* CALIBRATION LOGIC
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal ready vdd 0 sika_cal_cosim

* With the drawn OTA the operating point of some mismatch samples at
* ss_cold fails from zero, and starts from the outputs at VCM. The folding
* nodes and CMFB start near their levels too, which the code-32 hold bench
* needed at ss_cold.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.trimp)=0.25 v(xdut.trimn)=0.25 v(xdut.cmfb)={vdd-0.5}
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xdut.xtrimdac.rs)={vdd-0.25} v(xdut.xtrimdac.vga)={vdd-0.6} v(xdut.xtrimdac.da)=0.42 v(xdut.xtrimdac.db)=0.46

* STIMULUS
* CLK stays low through a short reset and the clock generator's mode latch
* powers up in normal mode, so edge 1 samples the full-scale input and the
* search must not take its decision from that hold. Edge n rises at
* 75 + 50n ns, and the input steps to zero during the hold of edge 9.
vclk clk_src 0 pulse(0 {vdd} 125n 100p 100p 24.9n 50n)
vreset rst_n 0 pwl(0 {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
.ic v(xdut.xclockgen.latch)=0 v(xdut.xclockgen.mode)=0
vinp insp 0 pwl(0 {vdd/2+0.2} 530n {vdd/2+0.2} 531n {vdd/2})
vinn insn 0 pwl(0 {vdd/2-0.2} 530n {vdd/2-0.2} 531n {vdd/2})

.control
save v(outp) v(outn) v(ready) v(vdd) v(clk) i(vdd)
+ v(xdut.ph1d) v(xdut.ph1c) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* Time steps are bounded at 1 ns, twice the sine bench's bound, which moved
* the held values by under 0.01 mV
tran 100p 680n 0 1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

let vd = v(outp) - v(outn)

* OFFSET AT CODE 32
* Hold of edge 2, the first one in calibration
meas tran before find vd at=199.5n
let before_mv = before * 1e3
echo "offset_before_mv = $&before_mv"

* READY
meas tran ready_at when v(ready)=$&half rise=1
let cycles = floor((ready_at - 125n) / 50n) + 1
echo "ready_cycles = $&cycles"

* FINAL CODE
meas tran bit0 find v(trim0) at=560n
meas tran bit1 find v(trim1) at=560n
meas tran bit2 find v(trim2) at=560n
meas tran bit3 find v(trim3) at=560n
meas tran bit4 find v(trim4) at=560n
meas tran bit5 find v(trim5) at=560n
let code = (bit5 gt half) * 32 + (bit4 gt half) * 16 + (bit3 gt half) * 8 + (bit2 gt half) * 4 + (bit1 gt half) * 2 + (bit0 gt half)
echo "code = $&code"

* OFFSET AFTER CALIBRATION
* Mean of the holds of edges 10 and 11
meas tran held10 find vd at=599.5n
meas tran held11 find vd at=649.5n
let offset_mv = (held10 + held11) * 1e3 / 2
echo "offset_mv = $&offset_mv"

* SUPPLY CURRENT
* Two whole cycles after READY
meas tran idd avg i(vdd) from=575n to=675n
let idd_ma = abs(idd) * 1e3
echo "idd_ma = $&idd_ma"

* EDGES FOR THE POST
set wr_singlescale
wrdata digital.txt v(vdd) v(clk) v(xdut.ph1d) v(xdut.ph1c) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end

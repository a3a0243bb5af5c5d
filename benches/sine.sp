sika_track sine: 64 coherent held samples of 9.0625 MHz, 0.8 Vpp differential
.include $ROOT/spice/sika_track.spice
.include $ROOT/rtl/sika_cal_cosim.spice
.include $ROOT/benches/fixture.inc
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xdut.xtrimdac.rs)={vdd-0.25} v(xdut.xtrimdac.vga)={vdd-0.6} v(xdut.xtrimdac.da)=0.42 v(xdut.xtrimdac.db)=0.46
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu

* CALIBRATION LOGIC
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 cal ready vdd 0 sika_cal_cosim

* STIMULUS
* Edge n after the release of reset rises at 75 + 50n ns. READY rises at
* edge 9, and the record takes the edges from 10 on, 64 of them here. The
* model's bench runs this deck with a shorter record.
.csparam records=64
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 100n 0 100.1n {vdd})
vinp insp 0 sin({vdd/2} 0.2 9.0625meg 0 0 17)
vinn insn 0 sin({vdd/2} -0.2 9.0625meg 0 0 17)

.control
save v(outp) v(outn) v(ready) v(vdd) v(clk) v(xdut.ph1)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
let stop = 550n + records * 50n
* Time steps are bounded at 1 ns. tran's own bound of 100 ps took a fifth
* more time for the same held samples, and 0.5 ns gave an SFDR 0.9 dB
* lower at ss_hot.
tran 100p $&stop 0 1n

* READY before the record
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran ready_at when v(ready)=$&half rise=1
let cycles = floor((ready_at - 125n) / 50n) + 1
echo "ready_cycles = $&cycles"

let vd = v(outp) - v(outn)

* OFFSET AT CODE 32, IN CALIBRATION
meas tran before find vd at=199.5n
let before_mv = before * 1e3
echo "offset_before_mv = $&before_mv"

* FINAL CODE
meas tran bit0 find v(trim0) at=560n
meas tran bit1 find v(trim1) at=560n
meas tran bit2 find v(trim2) at=560n
meas tran bit3 find v(trim3) at=560n
meas tran bit4 find v(trim4) at=560n
meas tran bit5 find v(trim5) at=560n
let code = (bit5 gt half) * 32 + (bit4 gt half) * 16 + (bit3 gt half) * 8 + (bit2 gt half) * 4 + (bit1 gt half) * 2 + (bit0 gt half)
echo "code = $&code"

* PH1 FALL AFTER CLK
* At the first edge of the record
meas tran clk_rise when v(clk)=$&half rise=1 td=570n
meas tran ph1_fall when v(xdut.ph1)=$&half fall=1 td=570n
let ph1_delay_ns = (ph1_fall - clk_rise) * 1e9
echo "ph1_delay_ns = $&ph1_delay_ns"

* HELD SAMPLES
* Each is read 0.5 ns before CLK falls, at the end of its hold
shell rm -f samples.txt
let k = 0
while k < records
  let at = 575n + k * 50n + 24.5n
  meas tran held find vd at=$&at
  echo "$&k $&held" >> samples.txt
  let k = k + 1
end
.endc
.end

sika_track sine: 64 coherent held samples of 9.0625 MHz, 0.8 Vpp differential
.include $ROOT/spice/sika_track.spice
.include $ROOT/rtl/sika_cal_cosim.spice
.include $ROOT/benches/fixture.inc
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12

* STIMULUS
* Edge n after the release of reset rises at 75 + 50n ns. READY rises at
* edge 9, and the record takes edges 10 to 73.
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 100n 0 100.1n {vdd})
vinp insp 0 sin({vdd/2} 0.2 9.0625meg 0 0 17)
vinn insn 0 sin({vdd/2} -0.2 9.0625meg 0 0 17)

.control
save v(outp) v(outn) v(ready) v(vdd)
tran 100p 3.75u

* READY before the record
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran ready_at when v(ready)=$&half rise=1
let cycles = floor((ready_at - 125n) / 50n) + 1
echo "ready_cycles = $&cycles"

let vd = v(outp) - v(outn)

* HELD SAMPLES
* Each is read 0.5 ns before CLK falls, at the end of its hold
shell rm -f samples.txt
let k = 0
while k < 64
  let at = 575n + k * 50n + 24.5n
  meas tran held find vd at=$&at
  echo "$&k $&held" >> samples.txt
  let k = k + 1
end
.endc
.end

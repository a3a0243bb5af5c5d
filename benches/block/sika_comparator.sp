sika_comparator block bench: decisions, integration time, supply current and off-state load
.include $ROOT/spice/sika_comparator.spice
.options method=gear reltol=1e-4
.param vin=1m

* SUPPLY
vdd vdd 0 {vdd}

* TRACK-AND-HOLD OUTPUTS
* Each hold (0 to 25 ns of a 50 ns cycle) carries -vin, +vin and -vin in
* turn, and the outputs are shorted 2 ns after STROBE rises, as in
* calibration at ff_cold.
vinp inps 0 pwl(0 {vdd/2-vin/2} 27n {vdd/2-vin/2} 27.1n {vdd/2} 50n {vdd/2} 50.1n {vdd/2+vin/2} 77n {vdd/2+vin/2} 77.1n {vdd/2} 100n {vdd/2} 100.1n {vdd/2-vin/2} 127n {vdd/2-vin/2} 127.1n {vdd/2})
vinn inns 0 pwl(0 {vdd/2+vin/2} 27n {vdd/2+vin/2} 27.1n {vdd/2} 50n {vdd/2} 50.1n {vdd/2-vin/2} 77n {vdd/2-vin/2} 77.1n {vdd/2} 100n {vdd/2} 100.1n {vdd/2+vin/2} 127n {vdd/2+vin/2} 127.1n {vdd/2})
rinp inps inp 100
rinn inns inn 100
cinp inp 0 1.5p
cinn inn 0 1.5p

* CALIBRATION ENABLE AND STROBE
* EN falls after the third decision, and the rest of the run is normal mode
ven en_src 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
ren en_src en 100
vstrobe strobe_src 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0)
rstrobe strobe_src strobe 100
Cwire_strobe strobe 0 5f

xdut inp inn strobe en out vdd 0 sika_comparator
Cload out 0 10f                              ; calibration logic input and wiring

* OFF-STATE LOAD
* A second copy in normal mode on its own supply, seen from INP by the ac
* analysis
vddidle vddidle 0 {vdd}
vidlep idlep 0 dc {vdd/2} ac 1
vidlen idlen 0 {vdd/2}
xidle idlep idlen 0 0 idleout vddidle 0 sika_comparator

.control
save v(strobe) v(out) v(xdut.x) v(xdut.y) v(vdd) i(vdd) i(vidlep)
tran 10p 2u
meas tran supply find v(vdd) at=1n
let half = supply / 2
let split = v(xdut.y) - v(xdut.x)
let split_low = v(xdut.x) - v(xdut.y)

* DECISIONS
meas tran out1 find v(out) at=49n
meas tran out2 find v(out) at=99n
meas tran out3 find v(out) at=149n
meas tran out4 find v(out) at=1999n
let right = 0
if out1 < half
  let right = right + 1
end
if out2 > half
  let right = right + 1
end
if out3 < half
  let right = right + 1
end
if out4 < half
  let right = right + 1
end

* INP ABOVE INN
* Integration ends when the latch nodes are half a supply apart
meas tran strobe2 when v(strobe)=$&half rise=2
meas tran cross2 when v(out)=$&half rise=1 from=70n
meas tran split2 when split=$&half rise=1 from=70n
let decision_ns = (cross2 - strobe2) * 1e9
let integration_ns = (split2 - strobe2) * 1e9

* INP BELOW INN
meas tran strobe3 when v(strobe)=$&half rise=3
meas tran cross3 when v(out)=$&half fall=1 from=120n
meas tran split3 when split_low=$&half rise=1 from=120n
let decision_low_ns = (cross3 - strobe3) * 1e9
let integration_low_ns = (split3 - strobe3) * 1e9

* SUPPLY CURRENT
* Calibration is taken in a hold after a decision. Normal mode is taken
* 1.7 us after EN falls, because the StrongARM tail node charges only by
* subthreshold current once the preamplifier outputs rise to VDD.
meas tran cal avg i(vdd) from=55n to=70n
meas tran normal avg i(vdd) from=1.9u to=2u
let supply_cal_ua = -cal * 1e6
let supply_normal_na = -normal * 1e9

echo "decisions_right = $&right"
echo "decision_ns = $&decision_ns"
echo "integration_ns = $&integration_ns"
echo "decision_low_ns = $&decision_low_ns"
echo "integration_low_ns = $&integration_low_ns"
echo "supply_cal_ua = $&supply_cal_ua"
echo "supply_normal_na = $&supply_normal_na"

* OFF-STATE LOAD ON INP
ac lin 1 1meg 1meg
let load_ff = -imag(i(vidlep)) / (2 * pi * 1meg) * 1e15
echo "load_ff = $&load_ff"
.endc
.end

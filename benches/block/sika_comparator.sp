sika_comparator block bench: decision and integration time for a 1 mV input
.include $ROOT/spice/sika_comparator.spice
.options method=gear reltol=1e-4
.param vin=1m

* SUPPLY AND INPUTS
* Differential input of vin at VDD/2 through the T/H's output resistance.
* The first strobe sets OUT low, the second sees INP above INN and the
* third INP below INN.
vdd vdd 0 {vdd}
vinp inps 0 pwl(0 {vdd/2-vin/2} 30n {vdd/2-vin/2} 30.1n {vdd/2+vin/2} 80n {vdd/2+vin/2} 80.1n {vdd/2-vin/2})
vinn inns 0 pwl(0 {vdd/2+vin/2} 30n {vdd/2+vin/2} 30.1n {vdd/2-vin/2} 80n {vdd/2-vin/2} 80.1n {vdd/2+vin/2})
rinp inps inp 200
rinn inns inn 200
ven en 0 {vdd}

* STROBE
* Rises 25 ns into each cycle, as in calibration
vstrobe strobe_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rstrobe strobe_src strobe 100
Cwire_strobe strobe 0 5f

xdut inp inn strobe en out vdd 0 sika_comparator
Cload out 0 10f

.control
save v(strobe) v(out) v(xdut.x) v(xdut.y) v(vdd)
tran 10p 150n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let split = v(xdut.y) - v(xdut.x)

* INP ABOVE INN
* Integration ends when the latch nodes are half a supply apart
meas tran strobe2 when v(strobe)=$&half rise=2
meas tran out2 when v(out)=$&half rise=1 from=70n
meas tran split2 when split=$&half rise=1 from=70n
let decision_ns = (out2 - strobe2) * 1e9
let integration_ns = (split2 - strobe2) * 1e9
echo "decision_ns = $&decision_ns"
echo "integration_ns = $&integration_ns"

* INP BELOW INN
meas tran strobe3 when v(strobe)=$&half rise=3
meas tran out3 when v(out)=$&half fall=1 from=120n
let split_low = v(xdut.x) - v(xdut.y)
meas tran split3 when split_low=$&half rise=1 from=120n
let decision_low_ns = (out3 - strobe3) * 1e9
let integration_low_ns = (split3 - strobe3) * 1e9
echo "decision_low_ns = $&decision_low_ns"
echo "integration_low_ns = $&integration_low_ns"
.endc
.end

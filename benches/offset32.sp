sika_track offset32: holds of a zero input in calibration at codes 32, 0 and 63
.include $ROOT/spice/sika_track.spice
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* as in the calibrate bench. trtol is set to 1, the value that the
* calibrate bench's logic imposes. At the default of 7, one run in eight
* stopped with a time step too small 2 ns into a track phase.
.options method=gear reltol=1e-4 gshunt=1e-12 trtol=1
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu
* The outputs start at VCM, as in the calibrate bench. Some mismatch
* samples at ss_cold found no operating point until the folding nodes and
* CMFB were started near their levels as well.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.trimp)=0.25 v(xdut.trimn)=0.25 v(xdut.cmfb)={vdd-0.5}
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xdut.xtrimdac.rs)={vdd-0.25} v(xdut.xtrimdac.vga)={vdd-0.6} v(xdut.xtrimdac.da)=0.42 v(xdut.xtrimdac.db)=0.46

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
ibias vdd ibias 20u

* ZERO INPUT
rinp vcm_ideal inp 50
rinn vcm_ideal inn 50

* CLOCK
* Track until the first edge at 50 ns, then edge n rises at 50n ns and
* holds for 25 ns
vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
rclk clk_src clk 50

* CODES
* The logic is replaced by fixed levels. CAL stays high, and the mode latch
* starts in calibration, where it would be after the hold of the first edge.
* Code 32 holds at edges 1 and 2, code 0 at edge 3 and code 63 at edge 4.
* Each code changes 12 ns into a track phase with a 1 ns edge, clear of the
* phase's own edges. Codes changed 2 ns into track stopped some runs with a
* time step too small.
vcal cal 0 {vdd}
vtrim5 trim5 0 pwl(0 {vdd} 137n {vdd} 138n 0 187n 0 188n {vdd})
vtrim4 trim4 0 pwl(0 0 187n 0 188n {vdd})
vtrim3 trim3 0 pwl(0 0 187n 0 188n {vdd})
vtrim2 trim2 0 pwl(0 0 187n 0 188n {vdd})
vtrim1 trim1 0 pwl(0 0 187n 0 188n {vdd})
vtrim0 trim0 0 pwl(0 0 187n 0 188n {vdd})
.ic v(xdut.xclockgen.latch)={vdd} v(xdut.xclockgen.mode)={vdd}

* DEVICE UNDER TEST
xdut inp inn outp outn vcm ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd 0 sika_track

* ADC SAMPLING LOAD
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
save v(outp) v(outn) v(vdd) v(xdut.ph1c) v(xdut.ph1d)
tran 100p 226n 0 0.5n

meas tran supply find v(vdd) at=1n
let vd = v(outp) - v(outn)

* CALIBRATION MODE
* PH1C must pulse and PH1D stay low, or the holds are not of the
* calibration path
meas tran ph1c_top max v(xdut.ph1c) from=125n to=150n
meas tran ph1d_top max v(xdut.ph1d) from=25n to=226n
let ph1c_share = ph1c_top / supply
let ph1d_share = ph1d_top / supply
echo "ph1c_share = $&ph1c_share"
echo "ph1d_share = $&ph1d_share"

* HELD VALUES
* The end of each hold, 0.5 ns before CLK falls
meas tran held32a find vd at=74.5n
meas tran held32 find vd at=124.5n
meas tran held0 find vd at=174.5n
meas tran held63 find vd at=224.5n

let offset32_mv = held32 * 1e3
let held0_mv = held0 * 1e3
let held63_mv = held63 * 1e3
let above_mv = (held0 - held32) * 1e3
let below_mv = (held32 - held63) * 1e3
echo "offset32_mv = $&offset32_mv"
echo "held0_mv = $&held0_mv"
echo "held63_mv = $&held63_mv"
echo "above_mv = $&above_mv"
echo "below_mv = $&below_mv"

* START-UP DRIFT
* Change from the first hold to the second at code 32. The calibrate bench
* reads its offset before calibration at the second hold as well.
let drift_mv = abs(held32 - held32a) * 1e3
echo "drift_mv = $&drift_mv"

.endc
.end

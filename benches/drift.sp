sika_track drift: holds of a zero input at codes 32, 0 and 63 in calibration and at code 32 in normal mode, at -40 C and at 105 C
.include $ROOT/spice/sika_track.spice
* The options of the offset32 bench: the 1 Tohm shunt for -40 C, trtol at 1
* and KLU
.options method=gear reltol=1e-4 gshunt=1e-12 trtol=1
.options klu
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

* CODES AND MODE
* As in the offset32 bench: the mode latch starts in calibration, code 32
* holds at edges 1 and 2, code 0 at edge 3 and code 63 at edge 4, each code
* changing 12 ns into a track phase with a 1 ns edge. Code 32 comes back
* for edge 5. CAL falls 1 ns into the hold of edge 5, where the logic lets
* it fall at the end of a search, so edges 6 and 7 hold in normal mode, as
* the calibrate bench's offset is read after READY.
vcal cal 0 pwl(0 {vdd} 251n {vdd} 252n 0)
vtrim5 trim5 0 pwl(0 {vdd} 137n {vdd} 138n 0 187n 0 188n {vdd})
vtrim4 trim4 0 pwl(0 0 187n 0 188n {vdd} 237n {vdd} 238n 0)
vtrim3 trim3 0 pwl(0 0 187n 0 188n {vdd} 237n {vdd} 238n 0)
vtrim2 trim2 0 pwl(0 0 187n 0 188n {vdd} 237n {vdd} 238n 0)
vtrim1 trim1 0 pwl(0 0 187n 0 188n {vdd} 237n {vdd} 238n 0)
vtrim0 trim0 0 pwl(0 0 187n 0 188n {vdd} 237n {vdd} 238n 0)
.ic v(xdut.xclockgen.latch)={vdd} v(xdut.xclockgen.mode)={vdd}

* DEVICE UNDER TEST
xdut inp inn outp outn vcm ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd 0 sika_track

* ADC SAMPLING LOAD
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
save v(outp) v(outn) v(vdd) v(xdut.ph1c) v(xdut.ph1d)
* Both ends of the range on the same mismatch draw: the bench sets the
* temperature itself, since no locked corner runs ff at 105 C
foreach t -40 105
  option temp=$t
  if $t < 0
    set end = cold
  else
    set end = hot
  end
  tran 100p 376n 0 0.5n
  meas tran supply find v(vdd) at=1n
  let vd = v(outp) - v(outn)

  * MODES
  * PH1C pulses and PH1D stays low through the calibration holds, and PH1D
  * pulses in the normal track before edge 6
  meas tran ph1c_top max v(xdut.ph1c) from=125n to=150n
  meas tran ph1d_cal max v(xdut.ph1d) from=25n to=226n
  meas tran ph1d_normal max v(xdut.ph1d) from=276n to=300n
  let ph1c_share = ph1c_top / supply
  let ph1d_cal_share = ph1d_cal / supply
  let ph1d_normal_share = ph1d_normal / supply
  echo "ph1c_share_$end = $&ph1c_share"
  echo "ph1d_cal_share_$end = $&ph1d_cal_share"
  echo "ph1d_normal_share_$end = $&ph1d_normal_share"

  * HELD VALUES
  * The end of each hold, 0.5 ns before CLK falls
  meas tran held32 find vd at=124.5n
  meas tran held0 find vd at=174.5n
  meas tran held63 find vd at=224.5n
  meas tran held32b find vd at=274.5n
  meas tran normal6 find vd at=324.5n
  meas tran normal7 find vd at=374.5n
  let held32_mv = held32 * 1e3
  let held0_mv = held0 * 1e3
  let held63_mv = held63 * 1e3
  let held32b_mv = held32b * 1e3
  let normal32_mv = (normal6 + normal7) * 1e3 / 2
  echo "held32_mv_$end = $&held32_mv"
  echo "held0_mv_$end = $&held0_mv"
  echo "held63_mv_$end = $&held63_mv"
  echo "held32b_mv_$end = $&held32b_mv"
  echo "normal32_mv_$end = $&normal32_mv"
  destroy all
end
.endc
.end

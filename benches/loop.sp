sika_track loop: hold loop and CMFB loop, each broken in AC, and the OTA's gain over the swing
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/hold.inc

* HOLD-LOOP BREAK
* DC passes through the inductors, the test signal enters through the
* capacitors
lbreakp topp ota_inn 1e9
lbreakn topn ota_inp 1e9
cinjectp ota_inn injectp 1
cinjectn ota_inp injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

* CMFB BREAK
* CMCTL is driven by the servo at DC and by the test signal in AC, and CMFB
* carries the return. Both loops are measured in one AC run, because the
* differential test signal has no common mode and the circuit is symmetric.
vinjectcm injectcm 0 dc 0 ac 1
cinjectcm cmctl injectcm 1

* RETURN-NODE LOADS
* The break leaves the OTA's input capacitance off the top plates and the
* CMCTL gates off CMFB. These stand in for them, set from a measurement of
* each at 1 MHz before the loops are taken.
creturnp topp 0 1f
creturnn topn 0 1f
creturncm cmfb 0 1f

.control
save all

* INPUT AND CMCTL CAPACITANCE
* Each measured with the other injection off
alter vinjectcm acmag = 0
ac lin 1 1meg 1meg
let cin = -imag(i(vinjectp)) / (2 * pi * 1e6 * 0.5)
set cin = "$&cin"
alter vinjectcm acmag = 1
alter vinjectp acmag = 0
alter vinjectn acmag = 0
ac lin 1 1meg 1meg
let ccmctl = -imag(i(vinjectcm)) / (2 * pi * 1e6)
set ccmctl = "$&ccmctl"
alter vinjectp acmag = 0.5
alter vinjectn acmag = 0.5
let cin_ff = $cin * 1e15
let ccmctl_ff = $ccmctl * 1e15
echo "cin_ff = $&cin_ff"
echo "ccmctl_ff = $&ccmctl_ff"
alter creturnp c = $cin
alter creturnn c = $cin
alter creturncm c = $ccmctl

* HOLD LOOP
* T = -(TOPP - TOPN) / (INN - INP) at the OTA, positive at DC
ac dec 20 1k 10g
let loop = -(v(topp) - v(topn)) / (v(ota_inn) - v(ota_inp))
let gain_loop_db = vdb(loop)
let phase_loop = 180 / pi * cph(loop)
meas ac hold_ugf when gain_loop_db=0 fall=1
meas ac hold_phase find phase_loop at=hold_ugf
let hold_pm_deg = 180 + hold_phase
let hold_ugf_mhz = hold_ugf / 1e6
echo "hold_pm_deg = $&hold_pm_deg"
echo "hold_ugf_mhz = $&hold_ugf_mhz"

* OTA GAIN AT VCM
let amplifier = (v(outp) - v(outn)) / (v(ota_inp) - v(ota_inn))
meas ac gain_vcm find vdb(amplifier) at=1k
echo "gain_db = $&gain_vcm"

* CMFB LOOP
let cmloop = -v(cmfb) / v(cmctl)
let gain_cm_db = vdb(cmloop)
let phase_cm = 180 / pi * cph(cmloop)
meas ac cmfb_ugf when gain_cm_db=0 fall=1
meas ac cmfb_phase find phase_cm at=cmfb_ugf
let cmfb_pm_deg = 180 + cmfb_phase
let cmfb_ugf_mhz = cmfb_ugf / 1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* OTA GAIN AT THE SWING ENDS
* The offset is swept from zero in small steps, each point starting from
* the last, until the outputs are 0.4 V apart either way (each side at VCM
* +-0.2 V). The gain is the slope of output over input along the sweep.
* Each sweep's outputs and inputs are written for the model's gain curve.
set wr_singlescale
dc voffset 0 0.3 0.005
let vo = v(outp) - v(outn)
let vi = v(ota_inp) - v(ota_inn)
wrdata swing_up.txt vo vi
let vout = abs(v(outp) - v(outn))
let slope = abs(deriv(v(outp) - v(outn)) / deriv(v(ota_inp) - v(ota_inn)))
let slope_db = db(slope)
meas dc gain_one find slope_db when vout=0.4
set gain_one = "$&gain_one"
dc voffset 0 -0.3 -0.005
let vo = v(outp) - v(outn)
let vi = v(ota_inp) - v(ota_inn)
wrdata swing_down.txt vo vi
let vout = abs(v(outp) - v(outn))
let slope = abs(deriv(v(outp) - v(outn)) / deriv(v(ota_inp) - v(ota_inn)))
let slope_db = db(slope)
meas dc gain_other find slope_db when vout=0.4
let gain_swing_db = gain_other
if $gain_one lt gain_other
  let gain_swing_db = $gain_one
end
echo "gain_swing_db = $&gain_swing_db"
.endc
.end

sika_track loop: hold loop and CMFB loop, each broken in AC, and the OTA's gain over the swing
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/hold.inc
.param offset=0

* HOLD-LOOP BREAK
* DC passes through the inductors, the test signal enters through the
* capacitors. offset shifts the outputs for the gain at the swing ends.
lbreakp topp breakp 1e9
lbreakn topn breakn 1e9
voffsetp breakp ota_inn {offset/2}
voffsetn breakn ota_inp {-offset/2}
cinjectp ota_inn injectp 1
cinjectn ota_inp injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

* CMFB BREAK
* CMCTL is driven by the servo at DC and by the test signal in AC, and CMFB
* carries the return
vinjectcm injectcm 0 dc 0 ac 0
cinjectcm cmctl injectcm 1

.control
save all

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
alter vinjectp ac = 0
alter vinjectn ac = 0
alter vinjectcm ac = 1
ac dec 20 1k 10g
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
* An offset of 0.2 V either way puts the outputs 0.4 V apart, each side at
* VCM +-0.2 V, through the DC feedback of one half
alter vinjectcm ac = 0
alter vinjectp ac = 0.5
alter vinjectn ac = 0.5 180
alterparam offset = -0.2
reset
op
let swing_high = v(outp) - v(outn)
echo "swing_high_v = $&swing_high"
ac dec 10 1k 100k
let amplifier = (v(outp) - v(outn)) / (v(ota_inp) - v(ota_inn))
meas ac gain_high find vdb(amplifier) at=1k
set gain_high = "$&gain_high"
alterparam offset = 0.2
reset
op
let swing_low = v(outp) - v(outn)
echo "swing_low_v = $&swing_low"
ac dec 10 1k 100k
let amplifier = (v(outp) - v(outn)) / (v(ota_inp) - v(ota_inn))
meas ac gain_low find vdb(amplifier) at=1k
let gain_swing_db = gain_low
if $gain_high lt gain_low
  let gain_swing_db = $gain_high
end
echo "gain_swing_db = $&gain_swing_db"
.endc
.end

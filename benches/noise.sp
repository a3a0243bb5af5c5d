sika_track noise: .noise in hold plus the sampled kT/C, an estimate
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/hold.inc

* HOLD LOOP CLOSED
* Through noiseless 1 ohm resistors, because zero-volt sources left the
* operating point without a solution at ss_hot
rjoinp topp ota_inn 1 noisy=0
rjoinn topn ota_inp 1 noisy=0
cjoincm cmfb cmctl 1

* FEEDBACK FACTOR PROBE
* A current across each join resistor acts as a voltage in series with the
* OTA input, which the closed loop passes to the output as 1/beta. Their
* AC value is set only for the beta run, in opposite phase so that they
* add up across the differential input.
ibetap topp ota_inn dc 0 ac 0
ibetan topn ota_inp dc 0 ac 0 180

* INPUT CAPACITANCE PROBE
* The series source above holds the OTA's gates at virtual ground, so its
* beta leaves out their capacitance. It is measured apart, with the join
* opened and the gates driven through these capacitors, which are
* otherwise too small to load them.
vcinp cin_sourcep 0 dc 0 ac 0
vcinn cin_sourcen 0 dc 0 ac 0 180
ccinp cin_sourcep ota_inn 1e-18
ccinn cin_sourcen ota_inp 1e-18

* NOISE INPUT
* .noise wants an input source with an AC value, and none of the circuit's
* has one
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0

* KT/C PROBE
* A copy of Cs with a resistor, apart from the circuit: its own noise is
* kT/Cs at this corner's temperature and capacitance
xcprobe probe 0 cap_cmim w=25.77u l=25.77u
rprobe probe probe_source 1k
vprobe probe_source 0 dc 0 ac 0

.control
* TOP-PLATE LEVEL
op
let vcmi_level = v(vcmi)
echo "vcmi = $&vcmi_level"

* HOLD NOISE
* Every device of the held circuit, integrated at the differential output
noise v(outp,outn) vreference dec 20 1k 10g
let hold = onoise_total * 1e6
set hold = "$&hold"
echo "hold_uv = $hold"

* FEEDBACK FACTOR
* beta is Cs against the top-plate node's whole capacitance at this corner.
* The inverse of the closed-loop gain from a source in series with the OTA
* input, at 1 MHz, far above the DC paths and below the loop's band, gives
* all of it but the OTA's input capacitance, which is added as Cin/Cs.
alter ibetap acmag = 0.5
alter ibetan acmag = 0.5
ac lin 1 1meg 1meg
let series = 1 / mag(v(outp) - v(outn))
set series = "$&series"
alter ibetap acmag = 0
alter ibetan acmag = 0

alter rjoinp resistance = 1e9
alter rjoinn resistance = 1e9
alter ccinp c = 1
alter ccinn c = 1
alter vcinp acmag = 0.5
alter vcinn acmag = 0.5
ac lin 1 1meg 1meg
let cin = -imag(i(vcinp)) / (2 * pi * 1e6 * 0.5)
set cin = "$&cin"
alter vcinp acmag = 0
alter vcinn acmag = 0
alter ccinp c = 1e-18
alter ccinn c = 1e-18
alter rjoinp resistance = 1
alter rjoinn resistance = 1

alter vprobe acmag = 1
ac lin 1 1meg 1meg
let cs = mag(i(vprobe)) / (2 * pi * 1e6)
set cs = "$&cs"
alter vprobe acmag = 0

let cin_ff = $cin * 1e15
echo "cin_ff = $&cin_ff"
let beta = 1 / (1 / $series + $cin / $cs)
set beta = "$&beta"
echo "beta = $beta"

* SAMPLED NOISE
* Bottom-plate sampling leaves kT/Cs on each side, 2kT/(beta Cs) at the
* differential output
noise v(probe) vprobe dec 20 1k 100g
let ktc = sqrt(2 / $beta) * onoise_total * 1e6
set ktc = "$&ktc"
echo "ktc_uv = $ktc"

* ESTIMATE
let noise_uv = sqrt($hold * $hold + $ktc * $ktc)
echo "noise_uv = $&noise_uv"

* SHARES OF THE HOLD NOISE, AN ESTIMATE
* Each group's share is what goes from the hold noise when the thermal and
* flicker noise of its devices are turned off (the lists that
* tcl/noise_groups.tcl writes): sqrt(hold^2 - without^2), as the groups'
* noise is uncorrelated. reset brings every device's noise back before the
* next group. The drawn OTA has no list, because extraction names its
* devices afresh, so its noise is in the rest, with the comparator's and
* the gate and junction shot noise.
reset
.include $ROOT/benches/noise/quiet_switches.inc
noise v(outp,outn) vreference dec 20 1k 10g
let share = sqrt(abs($hold * $hold - (onoise_total * 1e6)^2))
set switches = "$&share"
echo "switch_uv = $switches"

reset
.include $ROOT/benches/noise/quiet_dac.inc
noise v(outp,outn) vreference dec 20 1k 10g
let share = sqrt(abs($hold * $hold - (onoise_total * 1e6)^2))
set dac = "$&share"
echo "dac_uv = $dac"

let rest = sqrt(abs($hold * $hold - $switches * $switches - $dac * $dac))
echo "rest_uv = $&rest"
.endc
.end

sika_track noise: .noise in hold plus the sampled kT/C, an estimate
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/hold.inc

* HOLD LOOP CLOSED
* Through noiseless 1 ohm resistors, because zero-volt sources left the
* operating point without a solution at ss_hot
rjoinp topp ota_inn 1 noisy=0
rjoinn topn ota_inp 1 noisy=0
cjoincm cmfb cmctl 1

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
* HOLD NOISE
* Every device of the held circuit, integrated at the differential output
noise v(outp,outn) vreference dec 20 1k 10g
setplot noise2
let hold = onoise_total
let hold_uv = hold * 1e6
echo "hold_uv = $&hold_uv"

* SAMPLED NOISE
* Bottom-plate sampling leaves kT/Cs on each side, 2kT/(beta Cs) at the
* differential output. beta is taken as 0.9, the plan's feedback factor.
noise v(probe) vprobe dec 20 1k 100g
setplot noise4
let ktc = sqrt(2 / 0.9) * onoise_total
let ktc_uv = ktc * 1e6
echo "ktc_uv = $&ktc_uv"

* ESTIMATE
let noise_uv = sqrt(noise2.hold * noise2.hold + ktc * ktc) * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end

sika_ota block bench, hold configuration
.include $ROOT/spice/sika_ota.spice
.options method=gear reltol=1e-4 itl1=500
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmctl)={0.64*vdd}

* SUPPLIES AND REFERENCES
vssr vss 0 0
vdda vdda 0 {vdd}
vref vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vclkh clkh 0 {vdd}

* BIAS AND TRIM DAC AT MID CODE
iba vdd ibias 20u
itp vdd trimp 19.5u  ; 39 uA in total
itn vdd trimn 19.5u
xdac itrim itrim vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stands in for the DAC reference

* OTA IN HOLD, BOTH LOOPS BROKEN
xdut ginp ginn outp outn vcm vcmi ibias itrim trimp trimn 0 clkh clkh 0 vdda vss cmfb cmctl sika_ota

* FEEDBACK AND LOADS
* The sampling capacitors close the loop from each output back to the
* opposite input, and each output drives the ADC's 1 pF
xcfp outn fbp cap_cmim w=25.82u l=25.82u
xcfn outp fbn cap_cmim w=25.82u l=25.82u
cparp fbp vss 60f  ; top-plate switch junctions and wiring
cparn fbn vss 60f
cgatep fbp vss 100f  ; stands in for the OTA gate, set from the measured input capacitance
cgaten fbn vss 100f
xloadp outp vss cap_cmim w=25.82u l=25.82u  ; 1 pF of the ADC
xloadn outn vss cap_cmim w=25.82u l=25.82u
cloadp outp vss 290f  ; rest of the ADC, junctions, wiring, comparator switch
cloadn outn vss 290f

* HOLD-LOOP BREAK
* DC reaches the inputs through the inductors from a servo that holds the
* outputs at VCM, the test signal through the capacitors. The servo stays
* within the rails, as the circuit's own nodes do.
ldcp ginp srvp 1e12
ldcn ginn srvn 1e12
ldcfp fbp srvp 1e12  ; DC level for the broken feedback node
ldcfn fbn srvn 1e12
cacp ginp acp 1
cacn ginn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
bsrvp srvp 0 v = max(0, min({vdd}, v(vcmi) + 50*(v(outn) - v(outp))))
bsrvn srvn 0 v = max(0, min({vdd}, v(vcmi) - 50*(v(outn) - v(outp))))

* CMFB-LOOP BREAK
* Broken at CMCTL in the same run, which leaves the differential loop
* untouched
ldcm cmctl cmsrv 1e12
cacm cmctl accm 1
vaccm accm 0 dc 0 ac 1
bcm cmsrv 0 v = max(0, min({vdd}, 0.7 + 50*(0.5*(v(outp) + v(outn)) - v(vcm))))
cgatecm cmfb vss 600f  ; stands in for the CMCTL gates, set from the measured gate capacitance

.control
let pi2 = 2*3.14159265

* OPERATING POINT
op
let supply_ua = -1e6*i(vdda)
let vcmi = v(vcmi)
let cmctl = v(cmctl)
let vout_cm = 0.5*(v(outp) + v(outn))
let vds_sink = v(trimp)
let vsd_top = v(vdda) - v(xdut.topp)
print supply_ua vcmi cmctl vout_cm vds_sink vsd_top

* INPUT AND CMCTL CAPACITANCE
ac lin 1 1meg 1meg
let cin_ff = -1e15*imag(i(vacp))/(pi2*1e6*0.5)
let ccmctl_ff = -1e15*imag(i(vaccm))/(pi2*1e6)
print cin_ff ccmctl_ff
let cin = cin_ff*1e-15
let ccm = ccmctl_ff*1e-15
alter cgatep c = cin
alter cgaten c = cin
alter cgatecm c = ccm

* HOLD LOOP AND CMFB LOOP AT VCM
ac dec 20 1 10g
let a = (v(outp) - v(outn))/(v(ginp) - v(ginn))
let t = -(v(fbp) - v(fbn))/(v(ginp) - v(ginn))
let tdb = db(t)
let tph = 180/3.14159265*cph(t)
meas ac gain_vcm_db find vdb(a) at=10
meas ac t0_db find tdb at=10
meas ac ph0 find tph at=10
meas ac ugf_hold_hz when tdb=0
meas ac ph_ugf find tph at=ugf_hold_hz
let hold_pm_deg = 180 + ph_ugf - ph0
let hold_ugf_mhz = ugf_hold_hz/1e6
let beta = exp((t0_db - gain_vcm_db)/20*log(10))
let tcm = -v(cmfb)
let tcmdb = db(tcm)
let tcmph = 180/3.14159265*cph(tcm)
meas ac tcm0_db find tcmdb at=10
meas ac phcm0 find tcmph at=10
meas ac ugf_cmfb_hz when tcmdb=0
meas ac ph_cm find tcmph at=ugf_cmfb_hz
let cmfb_pm_deg = 180 + ph_cm - phcm0
print hold_pm_deg hold_ugf_mhz beta cmfb_pm_deg
.endc
.end

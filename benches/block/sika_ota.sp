sika_ota block bench, hold configuration
.include $ROOT/spice/sika_ota.spice
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vssr vss 0 0
vdda vdda 0 {vdd}
vddn vddn 0 {vdd}
vref vdd 0 {vdd}
vvcm vcm 0 {vdd/2} ac 0
vvid vid 0 0
vclkh clkh 0 {vdd}

* LOOP-BROKEN INSTANCE FOR THE HOLD LOOP AND THE CMFB LOOP
iba vdd ibiasa 20u
itpa vdd trimpa 15u  ; DAC at mid code, 30 uA in total
itna vdd trimna 15u
xdaca itrima itrima vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa ginpa ginna outpa outna vcm vcmia ibiasa itrima trimpa trimna 0 clkh clkh 0 vdda vss cmfba cmctla sika_ota
xcfpa outna fbpa cap_cmim w=25.82u l=25.82u
xcfna outpa fbna cap_cmim w=25.82u l=25.82u
cpara fbpa vss 60f  ; top-plate switch junctions and wiring
cparb fbna vss 60f
cgrpa fbpa vss 100f  ; stands in for the OTA gate, set from the measured input capacitance
cgrpb fbna vss 100f
xloadpa outpa vss cap_cmim w=25.82u l=25.82u  ; 1 pF of the ADC
xloadna outna vss cap_cmim w=25.82u l=25.82u
cloadpa outpa vss 290f  ; rest of the ADC, junctions, wiring, comparator switch
cloadna outna vss 290f
ldcpa ginpa srvpa 1e12
ldcna ginna srvna 1e12
ldcfpa fbpa srvpa 1e12  ; DC level for the broken feedback node
ldcfna fbna srvna 1e12
cacpa ginpa acpa 1
cacna ginna acna 1
vacpa acpa 0 dc 0 ac 0.5
vacna acna 0 dc 0 ac -0.5
bsrvpa srvpa 0 v = v(vcmia) + 50*(v(vid) + v(outna) - v(outpa))
bsrvna srvna 0 v = v(vcmia) - 50*(v(vid) + v(outna) - v(outpa))
* The CMFB loop is broken at CMCTL in the same run, which leaves the differential loop untouched.
ldcm cmctla cmsrva 1e12
cacm cmctla accm 1
vaccm accm 0 dc 0 ac 1
bcma cmsrva 0 v = 0.7 + 50*(0.5*(v(outpa) + v(outna)) - v(vcm))
cgrcm cmfba vss 600f  ; stands in for the CMCTL gates, set from the measured gate capacitance

* CLOSED-LOOP INSTANCE FOR OPERATING POINT, NOISE AND STEP
ibn vdd ibiasn 20u
itpn vdd trimpn 15u
itnn vdd trimnn 15u
xdacn itrimn itrimn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn ginpn ginnn outpn outnn vcm vcmin ibiasn itrimn trimpn trimnn 0 clkh clkh 0 vddn vss cmfbn cmctln sika_ota
xcfpn outnn ginpn cap_cmim w=25.82u l=25.82u
xcfnn outpn ginnn cap_cmim w=25.82u l=25.82u
cparp ginpn stpp 60f  ; switch junctions and wiring, also the step injection
cparn ginnn stpn 60f
vstpp stpp 0 pulse(0 -3.33 20n 100p 100p 100n 200n)
vstpn stpn 0 pulse(0 3.33 20n 100p 100p 100n 200n)
xloadpn outpn vss cap_cmim w=25.82u l=25.82u
xloadnn outnn vss cap_cmim w=25.82u l=25.82u
cloadpn outpn vss 290f
cloadnn outnn vss 290f
rdcpn ginpn srvpn 1e9  ; gate leakage limits this to 1 Gohm
rdcnn ginnn srvnn 1e9
bsrvpn srvpn 0 v = v(vcmin) + 50*(0 - v(outpn) + v(outnn))
bsrvnn srvnn 0 v = v(vcmin) - 50*(0 - v(outpn) + v(outnn))
* The sense capacitors carry the steady-state CMFB level, so a DC servo sets it here.
rdcmn cmctln cmsrvn 1e9
ccmn cmctln cmfbn 1
bcmn cmsrvn 0 v = 0.7 + 50*(0.5*(v(outpn) + v(outnn)) - v(vcm))

.control
let pi2 = 2*3.14159265

* OPERATING POINT
op
let supply_ua = -1e6*i(vddn)
let gm_in_ms = 1e3*@n.xn.xmin1.nsg13_lv_pmos[gm]
let gm_over_id = @n.xn.xmin1.nsg13_lv_pmos[gm]/@n.xn.xmin1.nsg13_lv_pmos[ids]
let tail_ua = 2e6*@n.xn.xmin1.nsg13_lv_pmos[ids]
let itrim_ua = 1e6*@n.xn.xmtrim.nsg13_lv_nmos[ids]
let vcmi = v(vcmin)
let vbref = v(xn.vbref)
let cmctl = v(cmctln)
let vout_cm = 0.5*(v(outpn) + v(outnn))
let vds_sink = v(trimpn)
let vsd_top = v(vddn) - v(xn.topp)
let vdsat_sink = @n.xn.xmsinkp.nsg13_lv_nmos[vdss]
let vdsat_ncas = @n.xn.xmncp.nsg13_lv_nmos[vdss]
let vdsat_top = @n.xn.xmptp.nsg13_lv_pmos[vdss]
let vdsat_pcas = @n.xn.xmpcp.nsg13_lv_pmos[vdss]
print supply_ua gm_in_ms gm_over_id tail_ua itrim_ua vcmi vbref cmctl vout_cm
print vds_sink vsd_top vdsat_sink vdsat_ncas vdsat_top vdsat_pcas

* CLOSED-LOOP NOISE
noise v(outpn, outnn) vvcm dec 20 1k 10g
let noise_out_uv = 1e6*onoise_total
print noise_out_uv

* STEP RESPONSE
* The 1e12 H and 1 F loop breakers stall the transient solver, so they are scaled down here.
foreach ind ldcpa ldcna ldcfpa ldcfna ldcm
  alter $ind 1e-3
end
foreach cap cacpa cacna cacm ccmn
  alter $cap c = 1e-9
end
tran 20p 60n
let vdo = v(outpn) - v(outnn)
meas tran vfinal avg vdo from=55n to=60n
meas tran vstart avg vdo from=15n to=19.9n
let err = abs(vdo - vfinal)
let band = 1e-3*abs(vfinal - vstart)
meas tran tsettle when err=$&band cross=last
let settle_ns = (tsettle - 20.05e-9)*1e9
print settle_ns
foreach ind ldcpa ldcna ldcfpa ldcfna ldcm
  alter $ind 1e12
end
foreach cap cacpa cacna cacm ccmn
  alter $cap c = 1
end

* INPUT AND CMCTL CAPACITANCE
ac lin 1 1meg 1meg
let cin_ff = -1e15*imag(i(vacpa))/(pi2*1e6*0.5)
let ccmctl_ff = -1e15*imag(i(vaccm))/(pi2*1e6)
print cin_ff ccmctl_ff
let cin = cin_ff*1e-15
let ccm = ccmctl_ff*1e-15
alter cgrpa c = cin
alter cgrpb c = cin
alter cgrcm c = ccm

* HOLD LOOP AND CMFB LOOP AT VCM
ac dec 20 1 10g
let a = (v(outpa) - v(outna))/(v(ginpa) - v(ginna))
let t = -(v(fbpa) - v(fbna))/(v(ginpa) - v(ginna))
let tdb = db(t)
let tph = 180/3.14159265*cph(t)
meas ac gain_vcm_db find vdb(a) at=10
meas ac t0_db find tdb at=10
meas ac ph0 find tph at=10
meas ac ugf_hold_hz when tdb=0
meas ac ph_ugf find tph at=ugf_hold_hz
let pm_hold_deg = 180 + ph_ugf - ph0
let beta = exp((t0_db - gain_vcm_db)/20*log(10))
let tcm = -v(cmfba)
let tcmdb = db(tcm)
let tcmph = 180/3.14159265*cph(tcm)
meas ac tcm0_db find tcmdb at=10
meas ac phcm0 find tcmph at=10
meas ac ugf_cmfb_hz when tcmdb=0
meas ac ph_cm find tcmph at=ugf_cmfb_hz
let pm_cmfb_deg = 180 + ph_cm - phcm0
print pm_hold_deg beta pm_cmfb_deg

* GAIN AT THE SWING ENDS
* A sweep of the servo target reaches the swing ends where a cold .op does not.
dc vvid 0 0.44 0.02
let vout_diff = v(outpa) - v(outna)
let vin_diff = v(ginpa) - v(ginna)
let gain_dc = deriv(vout_diff)/deriv(vin_diff)
let gain_dc_db = db(gain_dc)
meas dc gain_hi_db find gain_dc_db when vout_diff=0.4
meas dc gain_zero_db find gain_dc_db when vout_diff=0.03
dc vvid 0 -0.44 -0.02
let vout_diff = v(outpa) - v(outna)
let vin_diff = v(ginpa) - v(ginna)
let gain_dc = deriv(vout_diff)/deriv(vin_diff)
let gain_dc_db = db(gain_dc)
meas dc gain_lo_db find gain_dc_db when vout_diff=-0.4

alter vvid dc = 0

.endc
.end

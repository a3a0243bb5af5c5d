sika_ota block bench, hold configuration
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/spice/sika_ota.spice
.param vsup=1.2
.temp 27
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vssr vss 0 0
vdda vdda 0 {vsup}
vddc vddc 0 {vsup}
vddn vddn 0 {vsup}
vref vdd 0 {vsup}
vvcm vcm 0 {vsup/2}
vvid vid 0 0
vclkh clkh 0 {vsup}
vph1 ph1 0 0
vph1b ph1b 0 {vsup}
vph2 ph2 0 {vsup}
vph2b ph2b 0 0

* LOOP-BROKEN INSTANCE FOR OPEN-LOOP GAIN AND LOOP GAIN
iba vdd ibiasa 20u
itpa vdd trimpa 15u  ; DAC at mid code, 30 uA in total
itna vdd trimna 15u
xdaca itrima itrima vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa ginpa ginna outpa outna vcm vcmia ibiasa itrima trimpa trimna 0 clkh clkh 0 vdda vss cmfba cmctla sika_ota
xcfpa outna fbpa cap_cmim w=25.82u l=25.82u
xcfna outpa fbna cap_cmim w=25.82u l=25.82u
cpara fbpa vss 80f  ; top-plate switch junctions and wiring
cparb fbna vss 80f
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
bsrvpa srvpa 0 v = v(vcmia) + 50*(v(outna) - v(outpa))
bsrvna srvna 0 v = v(vcmia) - 50*(v(outna) - v(outpa))
bcma cmctla 0 v = 0.7 + 50*(0.5*(v(outpa) + v(outna)) - v(vcm))

* OPEN-LOOP INSTANCE FOR GAIN ACROSS THE OUTPUT RANGE
ibg vdd ibiasg 20u
itpg vdd trimpg 15u
itng vdd trimng 15u
xdacg itrimg itrimg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vddg vddg 0 {vsup}
xg ginpg ginng outpg outng vcm vcmig ibiasg itrimg trimpg trimng 0 clkh clkh 0 vddg vss cmfbg cmctlg sika_ota
bing ginpg 0 v = v(vcmig) + 0.5*v(vid)
binn ginng 0 v = v(vcmig) - 0.5*v(vid)
bcmg cmctlg 0 v = 0.7 + 50*(0.5*(v(outpg) + v(outng)) - v(vcm))

* CMFB LOOP INSTANCE, BROKEN AT CMFB AND CMCTL
ibc vdd ibiasc 20u
itpc vdd trimpc 15u
itnc vdd trimnc 15u
xdacc itrimc itrimc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc ginpc ginnc outpc outnc vcm vcmic ibiasc itrimc trimpc trimnc 0 clkh clkh 0 vddc vss cmfbc cmctlc sika_ota
xcfpc outnc ginpc cap_cmim w=25.82u l=25.82u
xcfnc outpc ginnc cap_cmim w=25.82u l=25.82u
cparpc ginpc vss 80f
cparnc ginnc vss 80f
xloadpc outpc vss cap_cmim w=25.82u l=25.82u
xloadnc outnc vss cap_cmim w=25.82u l=25.82u
cloadpc outpc vss 290f
cloadnc outnc vss 290f
ldcpc ginpc srvpc 1e12
ldcnc ginnc srvnc 1e12
bsrvpc srvpc 0 v = v(vcmic) + 50*(0 - v(outpc) + v(outnc))
bsrvnc srvnc 0 v = v(vcmic) - 50*(0 - v(outpc) + v(outnc))
ldcm cmctlc cmsrvc 1e12
cacm cmctlc accm 1
vaccm accm 0 dc 0 ac 1
bcmc cmsrvc 0 v = 0.7 + 50*(0.5*(v(outpc) + v(outnc)) - v(vcm))
cgrcm cmfbc vss 600f  ; stands in for the CMCTL gates, set from the measured gate capacitance

* CLOSED-LOOP INSTANCE FOR OPERATING POINT, NOISE AND STEP
ibn vdd ibiasn 20u
itpn vdd trimpn 15u
itnn vdd trimnn 15u
xdacn itrimn itrimn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn ginpn ginnn outpn outnn vcm vcmin ibiasn itrimn trimpn trimnn 0 clkh clkh 0 vddn vss cmfbn cmctln sika_ota
xcfpn outnn ginpn cap_cmim w=25.82u l=25.82u
xcfnn outpn ginnn cap_cmim w=25.82u l=25.82u
cparp ginpn stpp 80f  ; switch junctions and wiring, also the step injection
cparn ginnn stpn 80f
vstpp stpp 0 pulse(0 -2.5 20n 100p 100p 100n 200n)
vstpn stpn 0 pulse(0 2.5 20n 100p 100p 100n 200n)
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

* INSTANCE WITH CMFB JOINED TO CMCTL, FOR THE .OP CHECK
ibj vdd ibiasj 20u
itpj vdd trimpj 15u
itnj vdd trimnj 15u
xdacj itrimj itrimj vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xj ginpj ginnj outpj outnj vcm vcmij ibiasj itrimj trimpj trimnj ph1 ph1b ph2 ph2b vddj vss cmj cmj sika_ota
vddj vddj 0 {vsup}
xcfpj outnj ginpj cap_cmim w=25.82u l=25.82u
xcfnj outpj ginnj cap_cmim w=25.82u l=25.82u
cparpj ginpj vss 80f
cparnj ginnj vss 80f
xloadpj outpj vss cap_cmim w=25.82u l=25.82u
xloadnj outnj vss cap_cmim w=25.82u l=25.82u
rdcpj ginpj srvpj 1e9
rdcnj ginnj srvnj 1e9
bsrvpj srvpj 0 v = v(vcmij) + 50*(0 - v(outpj) + v(outnj))
bsrvnj srvnj 0 v = v(vcmij) - 50*(0 - v(outpj) + v(outnj))

.control
let pi2 = 2*3.14159265

* OPERATING POINT
op
let vcm_joined_ph2 = 0.5*(v(outpj) + v(outnj))
print vcm_joined_ph2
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
let tcm = -v(cmfbc)
let tcmdb = db(tcm)
let tcmph = 180/3.14159265*cph(tcm)
meas ac tcm0_db find tcmdb at=10
meas ac phcm0 find tcmph at=10
meas ac ugf_cmfb_hz when tcmdb=0
meas ac ph_cm find tcmph at=ugf_cmfb_hz
let pm_cmfb_deg = 180 + ph_cm - phcm0
print pm_hold_deg beta pm_cmfb_deg

* GAIN AT THE SWING ENDS
dc vvid -2m 2m 2u
let vodg = v(outpg) - v(outng)
let again = deriv(vodg)
let again_db = db(again)
meas dc gain_hi_db find again_db when vodg=0.4
meas dc gain_lo_db find again_db when vodg=-0.4
meas dc gain_mid_db find again_db when vodg=0
meas dc offset_uv find v(vid) when vodg=0
let offset_uv = offset_uv*1e6

* CLOSED-LOOP NOISE
noise v(outpn, outnn) vclkh dec 20 1k 10g
let noise_out_uv = 1e6*sqrt(onoise_total)
print noise_out_uv
setplot previous
meas noise noise_1mhz find onoise_spectrum at=1e6

* STEP RESPONSE
* The 1e12 H loop breakers stall the transient solver, so they are shortened here.
foreach ind ldcpa ldcna ldcfpa ldcfna ldcpc ldcnc ldcm
  alter $ind 1e-3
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

* TRACK PHASE .OP
let vhigh = v(clkh)
alter vph1 dc = vhigh
alter vph1b dc = 0
alter vph2 dc = 0
alter vph2b dc = vhigh
op
let vcm_joined_ph1 = 0.5*(v(outpj) + v(outnj))
print vcm_joined_ph1
.endc
.end

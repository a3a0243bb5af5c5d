* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
ibias vdd ibias 20u

* STATIC HOLD PHASES
* The clock generator is left out and its hold levels are applied
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1d ph1d 0 0
vph1c ph1c 0 0
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* TRIM AT MID CODE, NORMAL MODE
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vcal cal 0 0
vstrobe strobe 0 0

* INPUTS
rinp vcm_ideal inp 50
rinn vcm_ideal inn 50

* TRACK-AND-HOLD IN HOLD
* As in sika_track, with the OTA's inputs and CMCTL brought out to the
* nets ota_inp, ota_inn and cmctl for the bench to close or break
xinswitchp inp botp ph1d vdd 0 sika_bootswitch
xinswitchn inn botn ph1d vdd 0 sika_bootswitch

* FEEDBACK SWITCHES, STATIC
* In .op the bootstrapped gate floats, because the boost capacitor's charge
* has no DC level. Each feedback switch is stood in for by its main device,
* copied from sika_bootswitch, with its gate at the output plus the boost
* of 0.92 of the inner rail (VDD less 0.11 V) that the cell gives.
xfbmainp botp gatefbp outp 0 sg13_lv_nmos w=42u l=0.13u ng=6 as=10.08p ad=7.98p ps=58.88u pd=44.28u
xfbmainn botn gatefbn outn 0 sg13_lv_nmos w=42u l=0.13u ng=6 as=10.08p ad=7.98p ps=58.88u pd=44.28u
bgatefbp gatefbp 0 v = v(outp) + 0.92 * ({vdd} - 0.11)
bgatefbn gatefbn 0 v = v(outn) + 0.92 * ({vdd} - 0.11)

xsampler botp botn topp topn outp outn vcm vcmi ph1 ph1b ph1c vdd 0 sika_sampler
xota ota_inp ota_inn outp outn vcm vcmi ibias itrim trimp trimn ph1 ph1b ph2 ph2b vdd 0 cmfb cmctl sika_ota
xcomparator outp outn strobe cal cmp vdd 0 sika_comparator
xtrimdac trim0 trim1 trim2 trim3 trim4 trim5 cal itrim trimp trimn vdd 0 sika_trimdac
Cwire_outp outp 0 25f
Cwire_outn outn 0 25f

* ADC SAMPLING LOAD
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* DC LEVELS
* In hold the top plates and CMFB keep only charge, which .op cannot know.
* Noiseless 100 Mohm paths stand in for it and act only below a few kHz.
* Each top plate is pulled to VCMI plus half the bottom plates' difference,
* so the differential loop is closed at DC as Cs closes it in hold, while
* the top plates' common mode stays at VCMI as the sampled charge keeps it.
* voffset shifts the held outputs apart for the gain at the swing ends.
* CMCTL is set by a servo that puts the output common mode at VCM through a
* henry-scale inductor. The servo stays within the rails: unbounded, it
* gave .op a second solution at ff_cold, with CMCTL at 30 V and the outputs
* at VDD, held there by the top devices' gate current.
btopp dctopp 0 v = v(vcmi) + (v(botp) - v(botn)) / 4 + v(offset) / 2
btopn dctopn 0 v = v(vcmi) - (v(botp) - v(botn)) / 4 - v(offset) / 2
voffset offset 0 dc 0
rtopp topp dctopp 1e8 noisy=0
rtopn topn dctopn 1e8 noisy=0
boutcm outcm 0 v = (v(outp) + v(outn)) / 2
bservo servo 0 v = max(0, min({vdd}, 0.7 + 50 * (v(outcm) - v(vcm_ideal))))
lservo servo cmctl 1e9

* OPERATING POINT
* At ss_cold, -40 C and 1.08 V, .op finds no solution from zero, and the
* transient fallback leaves the OTA unbiased. The outputs start at VCM,
* where the servo holds their common mode.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xtrimdac.rs)={vdd-0.25} v(xtrimdac.vga)={vdd-0.6} v(xtrimdac.da)=0.42 v(xtrimdac.db)=0.46

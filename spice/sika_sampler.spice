.subckt sika_sampler BOTP BOTN TOPP TOPN OUTP OUTN VCM VCMI PH1 PH1B PH1C VDD VSS

* SAMPLING CAPACITORS
* The MIM top plate (PLUS) is the OTA side, so the heavier bottom-plate
* parasitic hangs on the driven node
xcsp TOPP BOTP cap_cmim w=25.77u l=25.77u    ; 1.00 pF with its fringe, kT/C and the ADC's load
xcsn TOPN BOTN cap_cmim w=25.77u l=25.77u    ; matched to xcsp

* TOP-PLATE SWITCHES
* Opened by PH1, the sampling instant. Their charge sees only VCMI, so it is
* the same for every sample and the calibration removes it.
* The three lie in one active strip (VCMI, TOPP, TOPN, VCMI), one finger
* each, so each top plate carries a single junction shared by two switches.
xtopp TOPP PH1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=1.9p ps=20.68u pd=10.38u   ; 0.7 V of drive at VCMI, about 150 ohm at ss_cold
xtopn TOPN PH1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=1.9p ps=20.68u pd=10.38u   ; matched to xtopp
xtopeq TOPP PH1 TOPN VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u  ; carries the differential track current

* OUTPUT SHORT
* Outputs sit near mid-rail, so the gate is long for a lower threshold
xeqn OUTP PH1 OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; clears the held value within track
xeqp OUTP PH1B OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; covers the NMOS at ss_cold

* CALIBRATION SHORT
* PH1C has no complement from the clock generator, so one is made here
xph1cbp ph1cb PH1C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; local inverter
xph1cbn ph1cb PH1C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; half the PMOS width for an even edge
* Each type lies in one strip (VCM, BOTP, BOTN, VCM), one finger a device,
* with the plate junctions shared
xcalpn BOTP PH1C VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u     ; mid-rail level, long gate, settles 1 pF within track
xcalpp BOTP ph1cb VCM VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u    ; covers the NMOS near mid-rail at ss_cold
xcalnn BOTN PH1C VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u     ; matched to the BOTP pair
xcalnp BOTN ph1cb VCM VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u    ; matched to xcalpp
xcaleqn BOTP PH1C BOTN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u   ; equal plates whatever VCM's drop
xcaleqp BOTP ph1cb BOTN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u    ; as xcalpp

.ends

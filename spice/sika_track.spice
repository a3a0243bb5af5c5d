.subckt sika_track INP INN OUTP OUTN VCM IBIAS CLK CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP VDD VSS

* CLOCK PHASES
xclockgen CLK CAL ph1 ph1b ph1d ph1c ph2 ph2b strobe VDD VSS sika_clockgen

* INPUT SWITCHES
xinswitchp INP botp ph1d VDD VSS sika_bootswitch
xinswitchn INN botn ph1d VDD VSS sika_bootswitch

* FEEDBACK SWITCHES
xfbswitchp OUTP botp ph2 VDD VSS sika_bootswitch
xfbswitchn OUTN botn ph2 VDD VSS sika_bootswitch

* SAMPLING NETWORK
xsampler botp botn topp topn OUTP OUTN VCM vcmi ph1 ph1b ph1c VDD VSS sika_sampler

* AMPLIFIER
* Flip-around: each top plate drives the inverting input of its own side
xota topn topp OUTP OUTN VCM vcmi IBIAS itrim trimp trimn ph1 ph1b ph2 ph2b VDD VSS cmfb cmfb sika_ota

* CALIBRATION PATH
xcomparator OUTP OUTN strobe CAL CMP VDD VSS sika_comparator
xtrimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL itrim trimp trimn VDD VSS sika_trimdac

* WIRING ESTIMATES
Cwire_outp OUTP VSS 25f      ; 120 um to the ADC and the comparator
Cwire_outn OUTN VSS 25f    ; matched to Cwire_outp
Cwire_ph1d ph1d VSS 10f      ; 60 um to both input switches
Cwire_ph2 ph2 VSS 10f        ; 60 um to both feedback switches
Cwire_topp topp VSS 8f       ; 40 um from the sampler to the OTA input
Cwire_topn topn VSS 8f       ; matched to Cwire_topp
Cwire_botp botp VSS 10f      ; 50 um from the sampler to both bootstrapped switches
Cwire_botn botn VSS 10f      ; matched to Cwire_botp
Cwire_strobe strobe VSS 5f   ; 30 um to the comparator
Cwire_itrim itrim VSS 5f     ; 30 um to the trim DAC
Cwire_trimp trimp VSS 5f    ; 30 um from the trim DAC to the folding node
Cwire_trimn trimn VSS 5f    ; matched to Cwire_trimp

.ends

sika_track sampling instant: source, input switch and sampler with the top plates left floating after PH1
.include $ROOT/spice/sika_clockgen.spice
.include $ROOT/spice/sika_bootswitch.spice
.include $ROOT/spice/sika_sampler.spice
.options method=gear reltol=1e-4 gshunt=1e-12
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu

* SUPPLY AND REFERENCES
* The model bench sets VCMI to the level that the OTA's diode gives at the
* corner, which sets when the top-plate switches turn off
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.35

* CLOCK PHASES
* Normal mode, as after READY
vcal cal 0 0
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_src clk 50
xclockgen clk cal ph1 ph1b ph1d ph1c ph2 ph2b strobe vdd 0 sika_clockgen
.ic v(xclockgen.latch)=0 v(xclockgen.mode)=0

* INPUT
* 17/64 of the clock, so the sampling instant meets every phase of the sine
vinp insp 0 sin({vdd/2} 0.2 5.3125meg 0 0 0)
vinn insn 0 sin({vdd/2} -0.2 5.3125meg 0 0 0)
rinp insp inp 50
rinn insn inn 50

* INPUT SWITCHES
* EN stays high until 9 ns into each hold, so the bottom plates go on
* following the input while the top plates float and show the sampled
* charge against it
ven enraw 0 pulse(0 {vdd} 1.5n 100p 300p 32.1n 50n)
ren enraw en 100
xswitchp inp botp en vdd 0 sika_bootswitch
xswitchn inn botn en vdd 0 sika_bootswitch

* SAMPLER
* Each top plate carries a MIM of about 100 fF for the OTA's input pair,
* and the output short sits between two VCM levels
xsampler botp botn topp topn vcm vcm vcm vcmi ph1 ph1b ph1c vdd 0 sika_sampler
xgatep topp 0 cap_cmim w=8.16u l=8.16u
xgaten topn 0 cap_cmim w=8.16u l=8.16u

.control
save v(vdd) v(clk) v(ph1) v(botp) v(botn) v(topp) v(topn)
tran 100p 880n 0 0.2n

* PH1 FALL AFTER CLK
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran clk_rise when v(clk)=$&half rise=1 td=120n
meas tran ph1_fall when v(ph1)=$&half fall=1 td=120n
let ph1_delay_ns = (ph1_fall - clk_rise) * 1e9
echo "ph1_delay_ns = $&ph1_delay_ns"

* PLATES FOR THE FIT
let vd_bot = v(botp) - v(botn)
let vd_top = v(topp) - v(topn)
set wr_singlescale
wrdata plates.txt vd_bot vd_top
.endc
.end

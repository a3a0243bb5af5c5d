sika_track droop: full-scale input, the third hold stretched to 1.2 us
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/fixture.inc
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured.
.options method=gear reltol=1e-4 gshunt=1e-12
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xdut.xtrimdac.rs)={vdd-0.25} v(xdut.xtrimdac.vga)={vdd-0.6} v(xdut.xtrimdac.da)=0.42 v(xdut.xtrimdac.db)=0.46

* CALIBRATED STATE
* Normal mode at code 32 from fixed levels, so no logic runs. The droop
* is a slope, which the code does not move.
vcal cal 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
.ic v(xdut.xclockgen.latch)=0 v(xdut.xclockgen.mode)=0

* STIMULUS
* CLK rises at 25 + 50k ns. The hold that starts at 125 ns, after two
* settling cycles, lasts until 1325 ns.
vclock clock 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vstretch stretch 0 pwl(0 0 125n 0 125.1n {vdd} 1325n {vdd} 1325.1n 0)
bclk clk_src 0 v = max(v(clock), v(stretch))
vinp insp 0 {vdd/2+0.2}
vinn insn 0 {vdd/2-0.2}

.control
save v(outp) v(outn)
tran 1n 1.33u 0 1n

* HOLD FOR THE POST
let vd = v(outp) - v(outn)
set wr_singlescale
wrdata hold.txt vd
echo "125.05e-9 1325.05e-9" > window.txt
.endc
.end

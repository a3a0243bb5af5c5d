sika_track stress: bootstrapped-switch devices over a full-scale sine and full-scale steps during hold
.include $ROOT/spice/sika_track.spice
.include $ROOT/benches/fixture.inc
* A 1 Tohm shunt on every node lets the operating point converge at -40 C,
* where the clock generator's NaN otherwise stops it. It leaks 0.4 pA from
* a top plate, far below the droop that is measured. trtol is 1, as ngspice
* sets it beside the logic, because the default of 7 read the peak of a
* turn-on spike 7 mV low at ss_cold.
.options method=gear reltol=1e-4 gshunt=1e-12 trtol=1
* KLU factors the matrix of the extracted cells in a seventh of the
* default solver's time
.options klu
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* The trim DAC's gm replica: levels near its operating point at every corner,
* since on one draw of 100 at tt .op found no solution without them
.nodeset v(xdut.xtrimdac.rs)={vdd-0.25} v(xdut.xtrimdac.vga)={vdd-0.6} v(xdut.xtrimdac.da)=0.42 v(xdut.xtrimdac.db)=0.46

* CALIBRATED STATE
* Normal mode at code 32 from fixed levels, so no logic runs. Device
* stress does not depend on the code, which the search leaves within a
* step of 32 at every corner.
vcal cal 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
.ic v(xdut.xclockgen.latch)=0 v(xdut.xclockgen.mode)=0

* STIMULUS
* CLK rises at 25 + 50k ns. After two settling cycles the sine runs over
* ten holds, and from 625 ns the input jumps between the full-scale limits
* in every hold, so each input switch turns on with its bottom plate at
* the other limit, in both directions.
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vsquare square 0 pulse(-1 1 635n 100p 100p 49.9n 100n)
bsignal signal 0 v = time < 625n ? sin(2 * pi * 9.0625meg * (time + 450n)) : v(square)
binp insp 0 v = {vdd/2} + 0.2 * v(signal)
binn insn 0 v = {vdd/2} - 0.2 * v(signal)

.control
* Every node of the four switches, named as in the cell
save v(vdd)
+ v(inp) v(inn) v(outp) v(outn) v(xdut.botp) v(xdut.botn) v(xdut.ph1d) v(xdut.ph2)
+ v(xdut.xinswitchp.rst) v(xdut.xinswitchp.vh) v(xdut.xinswitchp.reset_tail) v(xdut.xinswitchp.vl) v(xdut.xinswitchp.enb) v(xdut.xinswitchp.en_early) v(xdut.xinswitchp.enb_late)
+ v(xdut.xinswitchp.enbuf) v(xdut.xinswitchp.bb) v(xdut.xinswitchp.g) v(xdut.xinswitchp.bt) v(xdut.xinswitchp.x) v(xdut.xinswitchp.bi)
+ v(xdut.xinswitchn.rst) v(xdut.xinswitchn.vh) v(xdut.xinswitchn.reset_tail) v(xdut.xinswitchn.vl) v(xdut.xinswitchn.enb) v(xdut.xinswitchn.en_early) v(xdut.xinswitchn.enb_late)
+ v(xdut.xinswitchn.enbuf) v(xdut.xinswitchn.bb) v(xdut.xinswitchn.g) v(xdut.xinswitchn.bt) v(xdut.xinswitchn.x) v(xdut.xinswitchn.bi)
+ v(xdut.xfbswitchp.rst) v(xdut.xfbswitchp.vh) v(xdut.xfbswitchp.reset_tail) v(xdut.xfbswitchp.vl) v(xdut.xfbswitchp.enb) v(xdut.xfbswitchp.en_early) v(xdut.xfbswitchp.enb_late)
+ v(xdut.xfbswitchp.enbuf) v(xdut.xfbswitchp.bb) v(xdut.xfbswitchp.g) v(xdut.xfbswitchp.bt) v(xdut.xfbswitchp.x) v(xdut.xfbswitchp.bi)
+ v(xdut.xfbswitchn.rst) v(xdut.xfbswitchn.vh) v(xdut.xfbswitchn.reset_tail) v(xdut.xfbswitchn.vl) v(xdut.xfbswitchn.enb) v(xdut.xfbswitchn.en_early) v(xdut.xfbswitchn.enb_late)
+ v(xdut.xfbswitchn.enbuf) v(xdut.xfbswitchn.bb) v(xdut.xfbswitchn.g) v(xdut.xfbswitchn.bt) v(xdut.xfbswitchn.x) v(xdut.xfbswitchn.bi)
* Time steps are bounded at 0.5 ns, as in the sine bench
tran 100p 950n 0 0.5n

* NODES FOR THE POST
* The sine first and the steps after
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
echo "125e-9 625e-9 950e-9" > window.txt
.endc
.end

* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt sika_track CLK CAL VDD VSS
xclockgen CLK CAL ph1 ph1b ph1d ph1c ph2 ph2b strobe VDD VSS sika_clockgen
xinswitchp INP botp ph1d VDD VSS sika_bootswitch
.ends
xdut clk cal vdd 0 sika_track
.control
save v(outp) v(outn)
tran 100p 1u
.endc
.end

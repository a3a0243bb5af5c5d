* run at tt, 1.2 V, 27 C
.subckt sika_track CLK CAL VDD VSS
xclockgen CLK CAL ph1 ph1b ph1d ph1c ph2 ph2b strobe VDD VSS sika_clockgen
xclockgen CLK CAL ph1 ph1b ph1d ph1c ph2 ph2b strobe VDD VSS sika_clockgen
.ends
.control
tran 100p 1u
.endc
.end

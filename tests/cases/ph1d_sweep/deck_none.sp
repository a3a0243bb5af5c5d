* run at tt, 1.2 V, 27 C
.subckt sika_track CLK CAL VDD VSS
xinswitchp INP botp ph1d VDD VSS sika_bootswitch
.ends
.control
tran 100p 1u
.endc
.end

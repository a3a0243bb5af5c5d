* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
ibias vdd ibias 20u

* SOURCE IMPEDANCES
rinp insp inp 50
rinn insn inn 50
rclk clk_src clk 50

* DEVICE UNDER TEST
xdut inp inn outp outn vcm ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd 0 sika_track

* ADC SAMPLING LOAD
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.subckt sika_cal_cosim CLK RST_N CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL READY VDD VSS

* BRIDGES IN
* One threshold at VDD/2 with no unknown band, so a clock rise is one event
abridge_in [clk rst_n cmp] [dclk drst_n dcmp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
alogic [dclk drst_n dcmp] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dready] sika_cal_logic
.model sika_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sika_cal"] delay=10p

* BRIDGES OUT
abridge_out [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dready]
+ [atrim5 atrim4 atrim3 atrim2 atrim1 atrim0 acal aready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
* Two inverters on every output keep its polarity and give it a real edge
xbuf0 atrim0 TRIM0 VDD VSS sika_cal_buffer
xbuf1 atrim1 TRIM1 VDD VSS sika_cal_buffer
xbuf2 atrim2 TRIM2 VDD VSS sika_cal_buffer
xbuf3 atrim3 TRIM3 VDD VSS sika_cal_buffer
xbuf4 atrim4 TRIM4 VDD VSS sika_cal_buffer
xbuf5 atrim5 TRIM5 VDD VSS sika_cal_buffer
xbufcal acal CAL VDD VSS sika_cal_buffer
xbufready aready READY VDD VSS sika_cal_buffer

.ends

.subckt sika_cal_buffer A Y VDD VSS
xp1 mid A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; standard-cell drive
xn1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum, the first stage sees only the bridge
xp2 Y mid VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives the DAC switches and clock latch
xn2 Y mid VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; twice xn1, drives a block input and its wire
.ends

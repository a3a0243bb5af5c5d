sika_clockgen block bench
.csparam vsup=vdd
.include $ROOT/spice/sika_clockgen.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vddb 0 {vdd}

* CLOCK
* CLK starts high so the operating point lands in hold with the mode latch transparent.
Vclk clksrc 0 PULSE({vdd} 0 25n 100p 100p 24.9n 50n)
Rclk clksrc clk 50

* CAL THROUGH TWO INVERTERS
* Calibration for four cycles, normal for four, then calibration again.
Vcal calsrc 0 PULSE({vdd} 0 200.05n 100p 100p 199.9n 1)
Xcb1p calb calsrc vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcb1n calb calsrc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb2p cal calb vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcb2n cal calb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DUT
Xdut clk cal ph1 ph1b ph1d ph1c ph2 ph2b strobe vdd vss sika_clockgen ph1d_wn=0.8

* LOADS
Cph1 ph1 0 0.3p
Cph1b ph1b 0 0.1p
Cph1d ph1d 0 0.1p
Cph1c ph1c 0 0.1p
Cph2 ph2 0 0.15p
Cph2b ph2b 0 0.05p
Cstrobe strobe 0 0.05p

* The operating point fails at -40 C with reltol below 1e-3, so keep the default.
.options method=gear reltol=1e-3
.tran 5p 600n 0 10p

.control
set noaskquit
let npoints = 0
run
let npoints = length(time)
if npoints < 100
  echo "sim_ok = 0"
  quit
end
echo "sim_ok = 1"

let vmid = vsup/2
let vlo = 0.2*vsup
let vhi = 0.8*vsup

* ACCUMULATORS
let big = 1
let ph1_fall_max = 0
let ph1d_fall_min = big
let ph1d_fall_max = 0
let ph1c_fall_min = big
let ph1c_fall_max = 0
let ph2_rise_d_min = big
let ph2_rise_d_max = 0
let ph2_rise_c_min = big
let ph2_rise_c_max = 0
let ph2b_fall_min = big
let strobe_rise_max = 0
let ph2_fall_norm_min = big
let ph2_fall_norm_max = 0
let ph2_fall_cal_min = big
let ph2_fall_cal_max = 0
let ph1_rise_min = big
let ph1_rise_max = 0
let ph1b_fall_min = big
let ph1b_fall_max = 0
let switch_rise_min = big
let switch_rise_max = 0
let hold_min = big
let ph1d_tf_min = big
let ph1d_tf_max = 0
let skew_ph1b_max = 0
let skew_ph2b_max = 0
let fails = 0

* PER-CYCLE EDGES
* Edges after a CLK rise close the previous track phase, so they follow the mode latched one cycle earlier.
let k = 1
while k <= 11
  let tr = k*50e-9 + 0.05e-9
  let wr = tr - 2e-9
  let wf = tr + 23e-9
  let mode_closing = 1
  if k >= 5
    if k <= 8
      let mode_closing = 0
    end
  end
  let mode_opening = 1
  if k >= 4
    if k <= 7
      let mode_opening = 0
    end
  end

  let res = -1
  meas tran res trig v(clk) val=$&vmid rise=1 td=$&wr targ v(ph1) val=$&vmid fall=1 td=$&wr
  if res < 0
    let fails = fails + 1
  end
  let ph1_fall_max = max(ph1_fall_max, res)
  let res = 0
  meas tran res trig v(ph1) val=$&vmid fall=1 td=$&wr targ v(ph1b) val=$&vmid rise=1 td=$&wr
  let skew_ph1b_max = max(skew_ph1b_max, abs(res))

  if mode_closing = 0
    let res = -1
    meas tran res trig v(ph1) val=$&vmid fall=1 td=$&wr targ v(ph1d) val=$&vmid fall=1 td=$&wr
    let ph1d_fall_min = min(ph1d_fall_min, res)
    let ph1d_fall_max = max(ph1d_fall_max, res)
    let res = -1
    meas tran res trig v(ph1d) val=$&vmid fall=1 td=$&wr targ v(ph2b) val=$&vmid fall=1 td=$&wr
    let ph2b_fall_min = min(ph2b_fall_min, res)
    let res = -1
    meas tran res trig v(ph1d) val=$&vhi fall=1 td=$&wr targ v(ph1d) val=$&vlo fall=1 td=$&wr
    let ph1d_tf_min = min(ph1d_tf_min, res)
    let ph1d_tf_max = max(ph1d_tf_max, res)
    let res = -1
    meas tran res trig v(ph1d) val=$&vmid fall=1 td=$&wr targ v(ph2) val=$&vmid rise=1 td=$&wr
    let ph2_rise_d_min = min(ph2_rise_d_min, res)
    let ph2_rise_d_max = max(ph2_rise_d_max, res)
  else
    let res = -1
    meas tran res trig v(ph1) val=$&vmid fall=1 td=$&wr targ v(ph1c) val=$&vmid fall=1 td=$&wr
    let ph1c_fall_min = min(ph1c_fall_min, res)
    let ph1c_fall_max = max(ph1c_fall_max, res)
    let res = -1
    meas tran res trig v(ph1c) val=$&vmid fall=1 td=$&wr targ v(ph2b) val=$&vmid fall=1 td=$&wr
    let ph2b_fall_min = min(ph2b_fall_min, res)
    let res = -1
    meas tran res trig v(ph1c) val=$&vmid fall=1 td=$&wr targ v(ph2) val=$&vmid rise=1 td=$&wr
    let ph2_rise_c_min = min(ph2_rise_c_min, res)
    let ph2_rise_c_max = max(ph2_rise_c_max, res)
  end
  if res < 0
    let fails = fails + 1
  end

  let res = -1
  meas tran res trig v(ph2) val=$&vmid rise=1 td=$&wr targ v(clk) val=$&vmid fall=1 td=$&wr
  let hold_min = min(hold_min, res)
  let res = 0
  meas tran res trig v(ph2) val=$&vmid rise=1 td=$&wr targ v(ph2b) val=$&vmid fall=1 td=$&wr
  let skew_ph2b_max = max(skew_ph2b_max, abs(res))

  if mode_opening = 0
    let res = -1
    meas tran res trig v(clk) val=$&vmid fall=1 td=$&wf targ v(ph2) val=$&vmid fall=1 td=$&wf
    let ph2_fall_norm_min = min(ph2_fall_norm_min, res)
    let ph2_fall_norm_max = max(ph2_fall_norm_max, res)
    let res = -1
    meas tran res trig v(ph2) val=$&vmid fall=1 td=$&wf targ v(ph1d) val=$&vmid rise=1 td=$&wf
  else
    let res = -1
    meas tran res trig v(clk) val=$&vmid fall=1 td=$&wf targ v(strobe) val=$&vmid rise=1 td=$&wf
    let strobe_rise_max = max(strobe_rise_max, res)
    let res = -1
    meas tran res trig v(strobe) val=$&vmid rise=1 td=$&wf targ v(ph2) val=$&vmid fall=1 td=$&wf
    let ph2_fall_cal_min = min(ph2_fall_cal_min, res)
    let ph2_fall_cal_max = max(ph2_fall_cal_max, res)
    let res = -1
    meas tran res trig v(ph2) val=$&vmid fall=1 td=$&wf targ v(ph1c) val=$&vmid rise=1 td=$&wf
  end
  if res < 0
    let fails = fails + 1
  end
  let switch_rise_min = min(switch_rise_min, res)
  let switch_rise_max = max(switch_rise_max, res)

  let res = -1
  meas tran res trig v(ph2) val=$&vmid fall=1 td=$&wf targ v(ph1) val=$&vmid rise=1 td=$&wf
  let ph1_rise_min = min(ph1_rise_min, res)
  let ph1_rise_max = max(ph1_rise_max, res)
  let res = -1
  meas tran res trig v(ph2) val=$&vmid fall=1 td=$&wf targ v(ph1b) val=$&vmid fall=1 td=$&wf
  let ph1b_fall_min = min(ph1b_fall_min, res)
  let ph1b_fall_max = max(ph1b_fall_max, res)
  let res = 0
  meas tran res trig v(ph2) val=$&vmid fall=1 td=$&wf targ v(ph2b) val=$&vmid rise=1 td=$&wf
  let skew_ph2b_max = max(skew_ph2b_max, abs(res))
  let k = k + 1
end

* PULSE WIDTHS ON PH1D AND PH1C
* Every crossing pair is counted, so a runt that reaches VDD/2 shows up as an extra short pulse.
let ph1d_pulse_min = big
let ph1c_pulse_min = big
let ph1d_pulses = 0
let ph1c_pulses = 0
let j = 1
while j <= 12
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ph1d)=$&vmid rise=$&j
  meas tran t2 when v(ph1d)=$&vmid fall=$&j
  if t1 > 0
    if t2 > t1
      let ph1d_pulse_min = min(ph1d_pulse_min, t2 - t1)
      let ph1d_pulses = ph1d_pulses + 1
    end
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ph1c)=$&vmid rise=$&j
  meas tran t2 when v(ph1c)=$&vmid fall=$&j
  if t1 > 0
    if t2 > t1
      let ph1c_pulse_min = min(ph1c_pulse_min, t2 - t1)
      let ph1c_pulses = ph1c_pulses + 1
    end
  end
  let j = j + 1
end

* IDLE PHASES STAY LOW
meas tran ph1d_peak_a max v(ph1d) from=0 to=224n
meas tran ph1d_peak_b max v(ph1d) from=453n to=600n
meas tran ph1c_peak max v(ph1c) from=253n to=424n
meas tran strobe_peak max v(strobe) from=226n to=424n
let ph1d_peak = max(ph1d_peak_a, ph1d_peak_b)

* SUPPLY
meas tran ivdd_all avg i(vdd) from=50n to=550n
meas tran ivdd_normal avg i(vdd) from=250n to=400n
meas tran ivdd_cal avg i(vdd) from=450n to=550n

* REPORT
let ns = 1e9
let ua = -1e6
let ph1_fall_max = ns*ph1_fall_max
let skew_ph1b_max = ns*skew_ph1b_max
let ph1d_fall_min = ns*ph1d_fall_min
let ph1d_fall_max = ns*ph1d_fall_max
let ph1c_fall_min = ns*ph1c_fall_min
let ph1c_fall_max = ns*ph1c_fall_max
let ph2_rise_d_min = ns*ph2_rise_d_min
let ph2_rise_d_max = ns*ph2_rise_d_max
let ph2_rise_c_min = ns*ph2_rise_c_min
let ph2_rise_c_max = ns*ph2_rise_c_max
let ph2b_fall_min = ns*ph2b_fall_min
let skew_ph2b_max = ns*skew_ph2b_max
let strobe_rise_max = ns*strobe_rise_max
let ph2_fall_norm_min = ns*ph2_fall_norm_min
let ph2_fall_norm_max = ns*ph2_fall_norm_max
let ph2_fall_cal_min = ns*ph2_fall_cal_min
let ph2_fall_cal_max = ns*ph2_fall_cal_max
let ph1_rise_min = ns*ph1_rise_min
let ph1_rise_max = ns*ph1_rise_max
let ph1b_fall_min = ns*ph1b_fall_min
let ph1b_fall_max = ns*ph1b_fall_max
let switch_rise_min = ns*switch_rise_min
let switch_rise_max = ns*switch_rise_max
let hold_min = ns*hold_min
let ph1d_tf_min = ns*ph1d_tf_min
let ph1d_tf_max = ns*ph1d_tf_max
let ph1d_pulse_min = ns*ph1d_pulse_min
let ph1c_pulse_min = ns*ph1c_pulse_min
let ivdd_all = ua*ivdd_all
let ivdd_normal = ua*ivdd_normal
let ivdd_cal = ua*ivdd_cal

echo "ph1_fall_after_clk_rise_max_ns = $&ph1_fall_max"
echo "ph1b_skew_to_ph1_max_ns = $&skew_ph1b_max"
echo "ph1d_fall_after_ph1_min_ns = $&ph1d_fall_min"
echo "ph1d_fall_after_ph1_max_ns = $&ph1d_fall_max"
echo "ph1c_fall_after_ph1_min_ns = $&ph1c_fall_min"
echo "ph1c_fall_after_ph1_max_ns = $&ph1c_fall_max"
echo "ph2_rise_after_ph1d_min_ns = $&ph2_rise_d_min"
echo "ph2_rise_after_ph1d_max_ns = $&ph2_rise_d_max"
echo "ph2_rise_after_ph1c_min_ns = $&ph2_rise_c_min"
echo "ph2_rise_after_ph1c_max_ns = $&ph2_rise_c_max"
echo "ph2b_fall_after_switch_off_min_ns = $&ph2b_fall_min"
echo "ph2b_skew_to_ph2_max_ns = $&skew_ph2b_max"
echo "strobe_rise_after_clk_fall_max_ns = $&strobe_rise_max"
echo "ph2_fall_after_clk_fall_min_ns = $&ph2_fall_norm_min"
echo "ph2_fall_after_clk_fall_max_ns = $&ph2_fall_norm_max"
echo "ph2_fall_after_strobe_min_ns = $&ph2_fall_cal_min"
echo "ph2_fall_after_strobe_max_ns = $&ph2_fall_cal_max"
echo "ph1_rise_after_ph2_fall_min_ns = $&ph1_rise_min"
echo "ph1_rise_after_ph2_fall_max_ns = $&ph1_rise_max"
echo "ph1b_fall_after_ph2_fall_min_ns = $&ph1b_fall_min"
echo "ph1b_fall_after_ph2_fall_max_ns = $&ph1b_fall_max"
echo "ph1d_ph1c_rise_after_ph2_fall_min_ns = $&switch_rise_min"
echo "ph1d_ph1c_rise_after_ph2_fall_max_ns = $&switch_rise_max"
echo "hold_min_ns = $&hold_min"
echo "ph1d_fall_time_min_ns = $&ph1d_tf_min"
echo "ph1d_fall_time_max_ns = $&ph1d_tf_max"
echo "ph1d_pulses = $&ph1d_pulses"
echo "ph1c_pulses = $&ph1c_pulses"
echo "ph1d_pulse_min_ns = $&ph1d_pulse_min"
echo "ph1c_pulse_min_ns = $&ph1c_pulse_min"
echo "ph1d_peak_in_cal_v = $&ph1d_peak"
echo "ph1c_peak_in_normal_v = $&ph1c_peak"
echo "strobe_peak_in_normal_v = $&strobe_peak"
echo "ivdd_avg_ua = $&ivdd_all"
echo "ivdd_normal_ua = $&ivdd_normal"
echo "ivdd_cal_ua = $&ivdd_cal"
echo "meas_failures = $&fails"
.endc

.end

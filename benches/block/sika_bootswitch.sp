sika_bootswitch block bench: Ron, device stress, turn-off delay, hold and supply current
.include $ROOT/spice/sika_bootswitch.spice
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* STIMULUS SELECTION
.param run_ron=1
.param ron_only=0
.param run_step=0
.param run_sine=0
.param iload=200u
.param vcm={vdd/2}
.param vswing=0.2
.param en_fall=300p
.param en_period=50n
.csparam period={en_period}
.csparam ron_only={ron_only}

* SUPPLY AND CLOCK
* EN is high for 45% of its period, as PH1D is (22.7 ns at 20 MHz).
* Every test instant below scales with the period.
Vvdd vdd 0 {vdd}
Vclk enraw 0 PULSE(0 {vdd} 1n 200p {en_fall} {0.454*en_period} {en_period})
Rclk enraw en 100

* INPUTS
* Ron levels of 0.34, 0.54 and 0.74 V on the P side in cycles 1 to 3
Vronp ronp 0 PWL(0 {run_ron*0.34} {1.7*en_period} {run_ron*0.34} {1.72*en_period} {run_ron*0.54} {2.7*en_period} {run_ron*0.54} {2.72*en_period} {run_ron*0.74})
* full-scale steps in the middle of each hold phase, P rising while N falls
Vstepp stepp ronp PWL(0 {run_step*(vcm-vswing)} {0.7*en_period} {run_step*(vcm-vswing)} {0.72*en_period} {run_step*(vcm+vswing)}
+ {1.7*en_period} {run_step*(vcm+vswing)} {1.72*en_period} {run_step*(vcm-vswing)} {2.7*en_period} {run_step*(vcm-vswing)} {2.72*en_period} {run_step*(vcm+vswing)})
Vstepn stepn 0 PWL(0 {run_step*(vcm+vswing)} {0.7*en_period} {run_step*(vcm+vswing)} {0.72*en_period} {run_step*(vcm-vswing)}
+ {1.7*en_period} {run_step*(vcm-vswing)} {1.72*en_period} {run_step*(vcm+vswing)} {2.7*en_period} {run_step*(vcm+vswing)} {2.72*en_period} {run_step*(vcm-vswing)})
* 29 cycles in 64 samples, 9.0625 MHz at 20 MHz
Vsinep srcp stepp SIN({run_sine*vcm} {run_sine*vswing} {29/64/en_period} 0 0 0)
Vsinen srcn stepn SIN({run_sine*vcm} {-run_sine*vswing} {29/64/en_period} 0 0 0)
Rsrcp srcp vinp 50
Rsrcn srcn vinn 50

* DEVICES UNDER TEST
xp vinp voutp en vdd 0 sika_bootswitch
xn vinn voutn en vdd 0 sika_bootswitch

* SAMPLING CAPACITORS
Vcmi cmi 0 0.35
Rcmi cmi top 100
XCSp voutp top cap_cmim w=25.82u l=25.82u
XCSn voutn top cap_cmim w=25.82u l=25.82u
Cwire_top top 0 20f
Cwire_voutp voutp 0 20f
Cwire_voutn voutn 0 20f

* RON TEST CURRENT
Iload voutp 0 PULSE(0 {run_ron*iload} {0.24*en_period} 500p 500p {0.15*en_period} {en_period})

.control
define mx(a, b) ((a + b + abs(a - b)) / 2)
define stress(d, g, s) mx(mx(vecmax(abs(d - g)), vecmax(abs(d - s))), vecmax(abs(g - s)))

* RON
* The load current flows from 24 to 40% of each period, within the track
* phase, so the drop across the switch is compared just before it and at
* its end.
let tstop = 4 * period
let tsine = 66 * period
tran 10p $&tstop
let drop = v(vinp) - v(voutp)
let t1a = 1.23 * period
let t1b = 1.39 * period
let t2a = 2.23 * period
let t2b = 2.39 * period
let t3a = 3.23 * period
let t3b = 3.39 * period
meas tran d1a find drop at=$&t1a
meas tran d1b find drop at=$&t1b
meas tran d2a find drop at=$&t2a
meas tran d2b find drop at=$&t2b
meas tran d3a find drop at=$&t3a
meas tran d3b find drop at=$&t3b
let ron_034 = (d1b - d1a) / 200u
let ron_054 = (d2b - d2a) / 200u
let ron_074 = (d3b - d3a) / 200u
let ron_spread = mx(mx(ron_034, ron_054), ron_074) + mx(mx(-ron_034, -ron_054), -ron_074)
echo "ron_034 = $&ron_034"
echo "ron_054 = $&ron_054"
echo "ron_074 = $&ron_074"
echo "ron_spread = $&ron_spread"

* INNER RAIL
* vh's drop under the supply, averaged over the last period, grows with
* the EN rate because the boost recharge is drawn through the upper leg.
let tlast = 3 * period
meas tran vh_mean avg v(xp.vh) from=$&tlast to=$&tstop
let vh_drop_mv = (vecmax(v(vdd)) - vh_mean) * 1e3
echo "vh_drop_mv = $&vh_drop_mv"

* STEPS AND SINE
* A row that judges Ron alone sets ron_only=1 and skips both runs.
if ron_only = 0
  set pass = 0
  foreach run steps sine
    if $pass = 0
      alterparam run_ron=0
      alterparam run_step=1
      reset
      tran 10p $&tstop
    else
      alterparam run_step=0
      alterparam run_sine=1
      reset
      tran 10p $&tsine
    end
    let supply = vecmax(v(vdd))
    let vlow = supply / 2 - 0.2

    * DEVICE STRESS
    let smax = 0
    set worst = none
    let st = stress(v(xp.rst), v(en), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmpb
    end
    let st = stress(v(xp.reset_tail), v(en), v(xp.vl))
    if st > smax
      let smax = st
      set worst = xp.xmnb
    end
    let st = stress(v(xp.enb), v(en), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmpa
    end
    let st = stress(v(xp.enb), v(en), v(xp.vl))
    if st > smax
      let smax = st
      set worst = xp.xmna
    end
    let st = stress(v(xp.en_early), v(xp.enb), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmps1
    end
    let st = stress(v(xp.en_early), v(xp.enb), 0)
    if st > smax
      let smax = st
      set worst = xp.xmns1
    end
    let st = stress(v(xp.enb_late), v(xp.en_early), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmps2
    end
    let st = stress(v(xp.enb_late), v(xp.en_early), 0)
    if st > smax
      let smax = st
      set worst = xp.xmns2
    end
    let st = stress(v(xp.enbuf), v(xp.enb_late), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmpe
    end
    let st = stress(v(xp.enbuf), v(xp.enb_late), 0)
    if st > smax
      let smax = st
      set worst = xp.xmne
    end
    let st = stress(v(xp.bb), v(xp.rst), 0)
    if st > smax
      let smax = st
      set worst = xp.xmn1
    end
    let st = stress(v(xp.vh), v(xp.g), v(xp.bt))
    if st > smax
      let smax = st
      set worst = xp.xmp1
    end
    let st = stress(v(xp.g), v(xp.vh), v(xp.enbuf))
    if st > smax
      let smax = st
      set worst = xp.xmnc
    end
    let st = stress(v(xp.g), v(xp.x), v(xp.bt))
    if st > smax
      let smax = st
      set worst = xp.xmpt
    end
    let st = stress(v(xp.x), v(xp.enbuf), v(xp.vh))
    if st > smax
      let smax = st
      set worst = xp.xmpx
    end
    let st = stress(v(xp.x), v(xp.enbuf), v(xp.bb))
    if st > smax
      let smax = st
      set worst = xp.xmnx2
    end
    let st = stress(v(xp.x), v(xp.g), v(xp.bb))
    if st > smax
      let smax = st
      set worst = xp.xmnx
    end
    let st = stress(v(xp.bi), v(xp.g), v(xp.bb))
    if st > smax
      let smax = st
      set worst = xp.xmnin
    end
    let st = stress(v(voutp), v(xp.g), v(vinp))
    if st > smax
      let smax = st
      set worst = xp.xms
    end
    let st = stress(v(xn.rst), v(en), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmpb
    end
    let st = stress(v(xn.reset_tail), v(en), v(xn.vl))
    if st > smax
      let smax = st
      set worst = xn.xmnb
    end
    let st = stress(v(xn.enb), v(en), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmpa
    end
    let st = stress(v(xn.enb), v(en), v(xn.vl))
    if st > smax
      let smax = st
      set worst = xn.xmna
    end
    let st = stress(v(xn.en_early), v(xn.enb), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmps1
    end
    let st = stress(v(xn.en_early), v(xn.enb), 0)
    if st > smax
      let smax = st
      set worst = xn.xmns1
    end
    let st = stress(v(xn.enb_late), v(xn.en_early), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmps2
    end
    let st = stress(v(xn.enb_late), v(xn.en_early), 0)
    if st > smax
      let smax = st
      set worst = xn.xmns2
    end
    let st = stress(v(xn.enbuf), v(xn.enb_late), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmpe
    end
    let st = stress(v(xn.enbuf), v(xn.enb_late), 0)
    if st > smax
      let smax = st
      set worst = xn.xmne
    end
    let st = stress(v(xn.bb), v(xn.rst), 0)
    if st > smax
      let smax = st
      set worst = xn.xmn1
    end
    let st = stress(v(xn.vh), v(xn.g), v(xn.bt))
    if st > smax
      let smax = st
      set worst = xn.xmp1
    end
    let st = stress(v(xn.g), v(xn.vh), v(xn.enbuf))
    if st > smax
      let smax = st
      set worst = xn.xmnc
    end
    let st = stress(v(xn.g), v(xn.x), v(xn.bt))
    if st > smax
      let smax = st
      set worst = xn.xmpt
    end
    let st = stress(v(xn.x), v(xn.enbuf), v(xn.vh))
    if st > smax
      let smax = st
      set worst = xn.xmpx
    end
    let st = stress(v(xn.x), v(xn.enbuf), v(xn.bb))
    if st > smax
      let smax = st
      set worst = xn.xmnx2
    end
    let st = stress(v(xn.x), v(xn.g), v(xn.bb))
    if st > smax
      let smax = st
      set worst = xn.xmnx
    end
    let st = stress(v(xn.bi), v(xn.g), v(xn.bb))
    if st > smax
      let smax = st
      set worst = xn.xmnin
    end
    let st = stress(v(voutn), v(xn.g), v(vinn))
    if st > smax
      let smax = st
      set worst = xn.xms
    end
    let ratio = smax / supply
    echo "stress_$run = $&ratio"
    echo "stress_worst_$run = $worst"
    if $pass = 0
      * TURN-OFF AND HOLD
      let half = supply / 2
      meas tran turnoff trig v(en) val=$&half fall=2 targ v(xp.g) val=$&vlow fall=2
      let held = v(voutp) - v(voutn)
      * from 2.6 ns after EN falls to 0.5 ns before the step, and 0.5 ns after it
      let th1a = 1.454 * period + 3.8n
      let th1b = 1.7 * period - 0.5n
      let th1c = 1.72 * period + 0.5n
      meas tran h1a find held at=$&th1a
      meas tran h1b find held at=$&th1b
      meas tran h1c find held at=$&th1c
      let droop = abs(h1b - h1a) / (th1b - th1a) * 1e3 * 1e-6
      let feedthrough = abs(h1c - h1b) * 1e3
      let turnoff_ps = turnoff * 1e12
      echo "turnoff_delay_ps = $&turnoff_ps"
      echo "hold_droop_mv_per_us = $&droop"
      echo "hold_feedthrough_mv = $&feedthrough"
    else
      * CURRENT
      let tfrom = 2 * period
      meas tran ivdd avg i(vvdd) from=$&tfrom to=$&tsine
      let clock_power = -v(enraw) * i(vclk)
      meas tran pclk avg clock_power from=$&tfrom to=$&tsine
      let ivdd_per_switch = -ivdd / 2 * 1e6
      let en_equivalent_ua = pclk / supply / 2 * 1e6
      echo "ivdd_per_switch_ua = $&ivdd_per_switch"
      echo "en_drive_per_switch_ua = $&en_equivalent_ua"

      * SFDR
      * 64 coherent samples of the plate voltage, taken 0.5 ns before EN falls
      * where the top plates would open. The single-ended figure keeps the
      * even harmonics that the differential one cancels.
      let held = v(voutp) - v(voutn)
      let single = v(voutp)
      let samples = vector(64)
      let samples_single = vector(64)
      let k = 0
      while k < 64
        let tsample = 0.7n + 0.454 * period + (k + 2) * period
        meas tran vsample find held at=$&tsample
        meas tran vsingle find single at=$&tsample
        let samples[k] = vsample
        let samples_single[k] = vsingle
        let k = k + 1
      end
      let n = vector(64)
      let pfund = 0
      let pspur = 0
      let pfund_single = 0
      let pspur_single = 0
      let b = 1
      while b < 33
        let re = mean(samples * cos(2 * pi * b * n / 64))
        let im = mean(samples * sin(2 * pi * b * n / 64))
        let p = re * re + im * im
        let re = mean(samples_single * cos(2 * pi * b * n / 64))
        let im = mean(samples_single * sin(2 * pi * b * n / 64))
        let p_single = re * re + im * im
        if b = 29
          let pfund = p
          let pfund_single = p_single
        else
          if p > pspur
            let pspur = p
          end
          if p_single > pspur_single
            let pspur_single = p_single
          end
        end
        let b = b + 1
      end
      let sfdr = 10 * log10(pfund / pspur)
      let sfdr_single = 10 * log10(pfund_single / pspur_single)
      echo "sfdr_db = $&sfdr"
      echo "sfdr_single_db = $&sfdr_single"
    end
    set pass = 1
  end
end
.endc

.end

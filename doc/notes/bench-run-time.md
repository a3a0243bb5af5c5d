# Bench run time before more cells are extracted

The bench runs of the CI run of commit ecaa4dd summed to 10 247 s, and every further extracted cell makes each transient slower. Most of that time went into device evaluation at time points that no figure needed.

## Causes

- The step and stress benches gave `tran` no step bound of its own, so ngspice bounded the step at TSTEP (20 ps and 100 ps).
- Any XSPICE device makes ngspice cut trtol from 7 to 1. The step, stress and droop benches ran the d_cosim logic only to reach a calibrated state, although none of their rows depends on the code.
- The same three benches held reset and ran the search for 575 ns before their own stimulus.

## Changes

- step, stress and droop drive CAL low and the trim code at 32 from fixed levels, with the clock generator's latch started in normal mode and the outputs given a .nodeset at VCM, so the operating point converges on its own and no logic runs. The search reaches 31 or 32 without mismatch at the four corners, so the held value differs from a calibrated one by at most a step (0.95 mV at ss_hot), which moves neither a settling time (judged against the hold's own final value), a droop slope nor a device voltage. Their stimulus starts after two ordinary cycles, at 125 ns instead of 575 ns.
- step is bounded at 0.2 ns and stress at 0.5 ns.
- stress keeps trtol at 1 with `.options trtol=1`. With the default of 7 the largest turn-on spike of XMNE in an input switch read 0.9806 of the supply at ss_cold against 0.9883 before, because the coarser steps cut its peak, and with trtol at 1 it read 0.9869.
- stress shifts its sine by the 450 ns that its start moved, so every clock edge meets the same input as before.
- calibrate, sine and startup keep the logic and are bounded at 1 ns instead of 0.5 ns. At ss_hot the sine's SFDR moved by 0.86 dB with it, within the 1 dB allowed.
- Starting calibrate's clock at 50 ns instead of 125 ns was tried and dropped. Three seeds and the nominal run at ss_hot gave the same figures to 0.0001 mV, but the runs took 463 s against 465 s, because the quiet track before the first edge costs almost nothing.
- Every transient deck selects KLU (`.options klu`). With three cells extracted, a calibrate run at ss_hot spent 23 of its 90 s factoring the matrix with the default solver and 3.3 s with KLU, and took 66 s in all, with nearly the same time points (11 011 against 11 029) and the same figures (offset_mv -0.695543, code 32). .noise stays on the default solver, which KLU breaks.
- `.options xtrtol=7`, which keeps trtol at 7 beside the logic, was tried on calibrate, sine and startup and dropped. calibrate ran a quarter faster with the same figures at tt and ss_cold, but sine and startup at ss_hot both stopped with "Timestep too small ... trouble with node vcm" (at 256 ns and 1.76 us), so the option does not complete every run.

## Checks

Each change was run at the worst corner of each figure it can move, in clones of commit ecaa4dd with the extracted OTA and the other cells as schematics, on 2026-12-25. Run time is the run folder's last file time less its first, on a machine busy with other runs.

| bench, corner | figure | before | after | run time before, after |
|---|---|---|---|---|
| step, ss_cold | settle_ns against the value at 200 ns | 15.065 | 15.648 | 300 s, 38 s |
| step, ss_cold | settle_ns against the drift line | 12.257 | 12.169 | |
| step, ss_hot | settle_ns against the value at 200 ns | 14.951 | 15.038 | 273 s, 44 s |
| step, ss_hot | settle_ns against the drift line | 15.392 | 15.467 | |
| step, tt | settle_ns against the value at 200 ns | 12.077 (20 ps bound), 12.132 (0.2 ns bound) | 12.125 | 285 s, 35 s |
| step, ff_cold | settle_ns against the value at 200 ns | 11.698 | 11.771 | 36 s after |
| stress, ss_cold | ratio (sine, steps) | 0.9883 (0.9883, 0.9869) | 0.9869 (0.9862, 0.9869) | 271 s, 130 s |
| droop, ss_hot at 105 C | droop_mv_per_us | 1.2099 | 1.1984 | 93 s, 37 s |
| calibrate, tt, 1 ns bound | offset_mv, offset_before_mv | 0.12126, -0.11357 | 0.12122, -0.11464 | 122 s, 80 s |
| calibrate, ss_cold, 1 ns bound | offset_mv, offset_before_mv | -0.28653, -0.03116 | -0.28653, -0.03671 | 132 s, 88 s |
| startup, ss_hot, 1 ns bound | cm_error_mv, offset_mv | 10.3499, 0.13635 | 10.3306, 0.13646 | 312 s after |
| sine, ss_hot, 1 ns bound | sfdr_dbc, gain | 77.73, 0.99839 | 78.59, 0.99835 | 462 s after |

With all three drawn cells extracted, KLU left the step bench at ss_hot at 16.365 ns (16 s against 25 s) and the stress bench at ss_cold at 0.9695 against 0.9696 (112 s against 155 s).

Every figure moved by less than the tolerance set for it (0.1 ns of settling, 0.002 of the stress ratio, 0.05 mV of offset, 1 dB of SFDR), except settling against the value at 200 ns at ss_cold, which moved by 0.58 ns. That figure is no longer the row's. The held value there drifts by 0.34 mV between 20 and 200 ns of the stretched hold, 85% of the 0.4 mV band, so a drift that differs by 0.02 mV between two runs moves the band crossing by half a nanosecond. The note "Step settling against a drifting final value" gives the cause and the reference that the row now uses. Against that reference the two runs agree within 0.09 ns at both slow corners.

The calibrate runs before and after were made without mismatch at tt and ss_cold, and the figures before for startup and sine are those of the CI run of commit 3da011c, which had the same netlists.

## Result

With the sampler and the four bootstrapped switches extracted as well, the bench runs of signoff/sika_track.toml summed to 8 403 s in the CI run of commit b7150af, 8 170 s in that of b3116ba and 9 749 s in that of 06b90b6, with the same netlists and figures in all three (make run-time). The spread comes from the machine, mostly in the calibrate bench's 44 runs (3 056 to 4 030 s), and the last figure is over the 9 000 s budget, so the budget stands in signoff/pending. CI took 24 min 24 s, 24 min 32 s and 27 min 57 s on 8 cores.

The CI run of commit 056b0f6, with the same netlists and no other work on the machine, summed to 8 203 s (calibrate 3 241 s over 44 runs) and took 26 min 2 s, under both budgets. The CI run of commit 61e8072 after it, which changed only documents, on the same otherwise idle machine, summed to 9 333 s (calibrate 3 646 s, startup 1 843 s) and took 29 min 22 s, with every row's figure the same. Every bench was 10 to 20% slower, so the budget is met or missed by the machine alone, and it stays in signoff/pending until time is taken back from the calibrate and startup benches.

## Looser integration for the logic benches: three attempts, dropped

The calibrate, sine, startup and model benches keep the d_cosim logic, so ngspice cuts trtol to 1 in them, and they hold reltol at 1e-4. Both set how many time points a clock edge takes. The attempts below were run on 2026-12-25 in a clone of commit 823fbab (the netlists of the CI run of 61e8072), with `signoff sim signoff/sika_track.toml calibrate --corner ss_cold` (the nominal run and ten seeds, eight at a time) or on copies of single run folders, and compared run by run with that CI run.

| attempt | runs | stopped | figures of the runs that finished |
|---|---|---|---|
| 1. `.options xtrtol=7` (fourth review) | copies of all 44 calibrate runs | 7 of 44, "Timestep too small", some at node vcm | codes equal, offsets within 0.0013 mV |
| 2. reltol 3e-4 | calibrate at ss_cold, 11 runs | the nominal run at 454.5 ns, seed 6 at 254.6 ns, "Timestep too small ... node vcm" | codes equal, offsets within 0.0011 mV |
| 3. reltol 3e-4 and KLU's relative pivot tolerance at 1e-2 (`.options klu pivrel=1e-2`) | calibrate at ss_cold, 11 runs | seed 3 at 304.5 ns, seed 4 at 154.8 ns | codes equal, offsets within 0.0009 mV, offsets before calibration within 0.009 mV |
| 3 with xtrtol=7 as well | calibrate at ss_cold, 11 runs | signoff counted 6 of the 10 seeds as failed, naming "Timestep too small" (seed 1 at 204.8 ns); the nominal run stopped with "time reversal ... in Icarus Shim VPI", although a copy of it with the same options had finished outside signoff | codes equal, offsets within 0.0017 mV, offsets before calibration within 0.034 mV, on the seven seeds that printed them |

What each would have saved, from copies run side by side: the nominal run at tt took 57 s with reltol 3e-4 against 84 s (5 876 accepted time points and 27 123 iterations, against 8 278 and 36 521), and the nominal run at ss_cold 76 s with attempt 3 and 49 s with attempt 3 and xtrtol=7, against 109 s with the committed options.

Every stop falls 4.5 to 4.8 ns after a fall of CLK in calibration, while the clock generator's STROBE-to-PH2 delay node e2 ramps through the threshold of the inverter e3, at the first step of about 0.5 ns after a quiet stretch; no digital input of the logic moves then. A copy of the nominal run at ss_cold that stopped under attempt 2 finished with KLU's pivot tolerance at 1e-2 and also with the default solver in place of KLU, which led to attempt 3. On a copy of seed 4 under attempt 3, each of chgtol=1e-15, abstol=1e-10, gmin=1e-10, vntol=1e-5 or the default solver let it pass 156 ns, while pivtol=1e-8 did not; and a 0.5 ns step bound let the three stopped runs finish, at about the run time of the committed options. So the stops are not the fault of one node or solver setting that an option removes: a looser setting moves where they fall, and no run of some corners can show that it finishes every run of every corner, seed and later netlist. The committed settings (reltol 1e-4, trtol cut to 1, KLU's default pivoting, a 1 ns bound) have finished every run of the project's CI runs, and they stay.

Two other costs were measured on copies of the calibrate run at tt, run side by side: the 60 rppd segments of the four extracted switches (15 a switch, where the schematic has 5, because the layout draws each long resistor as segments joined in metal) cost 5% of the run (111 s with ideal resistors in their place against 118 s), and the 55 mohm series resistor of every cap_cmim 3.5% (114 s); neither sets the time points (8 259 and 8 272 against 8 278). The time points are set by the clock edges: 300 to 350 accepted points in the 5 ns after each edge of CLK and 5 in every other 5 ns, so the 22 edges of a calibrate run make about 85% of its points. Drawing each switch resistor as one device is left for the drawing of the remaining cells.

The budget therefore stays in signoff/pending, with the best figure of the current netlists, 8 203 s in the CI run of 056b0f6, and 9 333 s in that of 61e8072.

## The CI run of commit 4491953

With the trim DAC whose unit follows gm (about twenty more schematic devices in every full-circuit bench), the bench runs summed to 8 518 s (calibrate 3 599 s over 44 runs, sine 1 918, startup 1 507, model 815), within the 9 000 s budget, on the same machine with no other work. The budget is met in the run that the README names, so it leaves signoff/pending; with 5% to spare it is not held against a run as slow as that of 61e8072, and any added run must first take time back.

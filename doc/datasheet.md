# sika-track datasheet

sika-track is the input track-and-hold of a 20 MS/s, 10-bit ADC on IHP SG13G2. It is a fully differential flip-around stage with bottom-plate sampling onto 1 pF per side, and it drives the ADC's 1 pF sampling load on each output. At reset a binary search trims the charge error of the sampling switches and the OTA's offset away through a 6-bit current DAC, and READY rises nine clock cycles after the release of reset. A real-number SystemVerilog model of the whole stage (model/sika_track.sv) stands in for it in the link chip's simulations.

```
 INP ─50Ω─[bootswitch PH1D]─┬─BOTP─||Cs─TOPP──►INN┐            ┌─OUTP──► 1 pF
                             └─[bootswitch PH2]◄──────┼──OUTP    │
 INN ─50Ω─[bootswitch PH1D]─┬─BOTN─||Cs─TOPN──►INP┘ sika_ota ───┼─OUTN──► 1 pF
                             └─[bootswitch PH2]◄──────── OUTN    │
 sampler: TOPP,TOPN to VCMI on PH1; BOTP=BOTN=VCM on PH1C; OUTP=OUTN on PH1
 CLK, CAL ─► sika_clockgen ─► PH1 PH1B PH1D PH1C PH2 PH2B STROBE
 OUTP,OUTN ─[EN=CAL]─► sika_comparator (STROBE) ─► CMP ─► sika_cal ─► TRIM[5:0] ─► sika_trimdac ─► OTA folding nodes
                                                                 └─► CAL, READY
```

PH1 falls first and opens the top-plate switches, which is the sampling instant. PH1D then opens the bootstrapped input switches, so the charge that the top-plate switches leave behind does not depend on the signal. In hold PH2 connects the bottom plates to the outputs and the capacitors close the loop. The outputs are shorted in track, so every hold settles the whole held value.

## Pins

| pin | direction | use |
|---|---|---|
| INP, INN | in | differential input, common mode VDD/2, 0.8 Vpp differential full scale |
| OUTP, OUTN | out | held output, 1 pF load on each |
| VCM | in | common-mode reference, VDD/2 |
| IBIAS | in | 20 uA bias current into the pin |
| CLK | in | 20 MHz sample clock, high is hold |
| CAL, TRIM0 to TRIM5 | in | from sika_cal |
| CMP | out | comparator decision to sika_cal |
| VDD, VSS | supply | |

sika_cal (rtl/sika_cal.sv) has the pins clk, rst_n, cmp, trim[5:0], cal and ready. rst_n must stay low with CLK running for 2 us after VDD and IBIAS are up. The search reads CMP at clock edges 3 to 8 after the release of reset, cal falls at edge 8 and READY rises at edge 9. The first sample after READY is a normal one.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| sample clock | | 20 | | MHz |
| input, differential | | | 0.8 | Vpp |
| source resistance, each input | | 50 | | ohm |
| load, each output | | 1 | | pF |
| IBIAS | | 20 | | uA |

## Characteristics

The figures come from the CI run of commit 4491953 (2026-12-25, build/signoff/sika_track of a clean clone in /tmp), which the README names; `make datasheet` wrote the tables from it. The run covers the four corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_hot (ss, 1.08 V, 105 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). Rows at 105 C were run at tt, ss_hot and ff_cold. Every full-circuit figure simulates the OTA, the sampler and the four bootstrapped switches extracted from their drawn layouts, with the other blocks as schematics and, where the bench runs the search, the logic through d_cosim, and without mismatch. The model bench's figures are block runs on the same netlists at the same corner. min and max name their corner, and typ is tt. The noise is an estimate from .noise in hold plus the sampled kT/C, because ngspice has no periodic noise analysis.

<!-- corner_table: characteristics -->
| parameter | min | typ | max | unit | bench |
|---|---|---|---|---|---|
| gain, held over source amplitude | 0.9981 (ss_hot) | 0.9991 | 0.9994 (ff_cold) |  | sine |
| SFDR, 9.0625 MHz, 0.8 Vpp, 64 samples | 78.94 (ss_hot) | 98.57 | 98.57 (tt) | dBc | sine |
| settling to 0.1% of a 0.4 V step | 12.77 (ff_cold) | 14.65 | 15.88 (ss_hot) | ns | step |
| drift of the stretched hold after settling | 0.0059 (ff_cold) | 0.0115 | 1.034 (ss_cold) | mV/us | step |
| READY after the release of reset | 9 (tt) | 9 | 9 (ff_cold) | cycles | calibrate |
| supply current after calibration | 1.135 (ss_cold) | 1.222 | 1.308 (ff_cold) | mA | calibrate |
| droop of a held sample at 105 C | 0.0044 (ff_cold) | 0.0255 | 1.171 (ss_hot) | mV/us | droop |
| output noise at 105 C, estimate | 192.1 (ss_hot) | 197.3 | 207.3 (ff_cold) | uV rms | noise |
| of which hold, from .noise | 163.2 (ss_hot) | 166.2 | 174.5 (ff_cold) | uV rms | noise |
| of which sampled kT/C | 101.3 (ss_hot) | 106.2 | 112.0 (ff_cold) | uV rms | noise |
| hold share of the feedback switches | 15.16 (ff_cold) | 15.76 | 17.67 (ss_hot) | uV rms | noise |
| hold share of the trim DAC | 27.31 (ss_hot) | 29.53 | 31.8 (ff_cold) | uV rms | noise |
| hold share of the OTA and the rest | 159.9 (ss_hot) | 162.8 | 170.9 (ff_cold) | uV rms | noise |
| feedback factor in hold | 0.941 (ff_cold) | 0.9434 | 0.946 (ss_hot) |  | noise |
| hold-loop phase margin | 73.1 (ff_cold) | 75.38 | 77.44 (ss_cold) | deg | loop |
| hold-loop crossover | 107.9 (ss_hot) | 143.0 | 189.2 (ff_cold) | MHz | loop |
| CMFB-loop phase margin | 88.29 (tt) | 88.29 | 88.64 (ss_cold) | deg | loop |
| OTA DC gain at VCM | 60.57 (ss_hot) | 65.48 | 69.91 (ff_cold) | dB | loop |
| OTA DC gain at VCM +-0.2 V | 46.91 (ss_hot) | 61.99 | 68.57 (ff_cold) | dB | loop |
| output common mode 2 us after power-up | 3.959 (ss_cold) | 11.76 | 15.02 (ff_cold) | mV | startup |
| bootstrapped-switch device stress | 0.9567 (ff_cold) | 0.9575 | 0.9695 (ss_cold) | of VDD | stress |
| OTA gain-bandwidth in hold | 114.1 (ss_hot) | 151.2 | 199.6 (ff_cold) | MHz | model |
| input switch Ron at VCM | 15.6 (ff_cold) | 20.69 | 31.78 (ss_hot) | ohm | model |
| trim step, output-referred | 0.5836 (ss_cold) | 0.7178 | 0.8377 (ff_cold) | mV | model |
| trim range, code 0 above code 32 | 18.7 (ss_cold) | 23 | 26.87 (ff_cold) | mV | model |
| trim range, code 63 below code 32 | 18.13 (ss_cold) | 22.3 | 26.05 (ff_cold) | mV | model |
| offset at code 32, no mismatch | -0.5958 (ff_cold) | -0.5202 | -0.4434 (ss_cold) | mV | model |
| delay of the sampled input after CLK rises | 0.0332 (ff_cold) | 0.0883 | 0.2118 (ss_cold) | ns | model |
| model against transistors, 16 samples | 0.3057 (ff_cold) | 0.3685 | 0.5283 (ss_hot) | mV | model |
<!-- end -->

## Offset and trim

The offset after calibration is the mean of the two holds after READY with a zero input, in normal mode. The offset before calibration in the first two columns is read differently: it is the hold of clock edge 2 in the calibrate bench's search, the trial of code 32 in calibration mode, so it carries the half step that CAL adds and the charge of the calibration short, and it is not the offset that the stage would show in normal mode at code 32. Without mismatch at ss the drift bench reads -0.15 mV in that calibration hold at both -40 and 105 C, against -0.45 and -0.50 mV in normal mode at code 32 (the draw without mismatch of the 100-draw drift sweep, doc/offset_drift_100.txt): the normal-mode figure lies about 0.3 mV, half a step, lower. On the ten ss draws of that sweep the shift between the two modes at code 32 is 0.20 to 0.35 mV at -40 C, so the column's sigma is that of the normal-mode offset to within a few hundredths of a mV, and the range that the trim must cover is read from the same calibration holds as the search reads. Each corner ran ten mismatch seeds.

<!-- corner_table: offsets -->
| corner | seeds | calibration hold at code 32, min to max | the same, sigma | after calibration, min to max |
|---|---|---|---|---|
| tt | 10 | -4.59 to 5.73 mV | 2.89 mV | -0.92 to 0.88 mV |
| ss_cold | 10 | -4.95 to 3.58 mV | 2.91 mV | -0.81 to 0.53 mV |
| ss_hot | 10 | -4.91 to 4.49 mV | 2.50 mV | -0.72 to 0.55 mV |
| ff_cold | 10 | -4.04 to 6.61 mV | 3.63 mV | -0.81 to 0.69 mV |
<!-- end -->

![offset histogram](offset_histogram.png)

The trim step and range come from the model bench's trim sweep (benches/model/trim.sp, codes 0, 8 ... 56, 63 in a static hold fixture, scaled to the circuit's feedback factor) on the same netlists in the same CI run. Code 0 moves the held output up and code 63 moves it down, so the range corrects an offset before calibration from minus the upward range to plus the downward one. The DAC's unit (0.8 um by 4 um) is a quarter of the current difference of a replica of the input pair driven by a fixed 14 mV, so it follows the input pair's gm and the output-referred step changes little with temperature: 1.12 times from -40 to 105 C at ss and 0.92 times at ff without mismatch, against 1.52 and 1.41 times with the earlier unit, a fixed share of IREF (doc/notes/offset-over-temperature.md).

The spread of the offset before calibration comes from benches of their own, which hold a zero input in calibration at code 32 with no search and read codes 0 and 63 on the same draw. `make trim-coverage` ran benches/offset32.sp over 100 mismatch draws at tt and at ff_cold into doc/trim_coverage.txt (2026-12-25 16:56 to 17:26 UTC, commit a32d638, three cells extracted), and `make offset-drift-sweep` ran benches/drift.sp, which holds the same codes at -40 C and at 105 C, over 100 draws at ss into doc/offset_drift_100.txt (runs started 16:33 UTC on commit b6be1b0, the same circuit without the DAC's nodesets in the benches). One ss draw of those 100 found no operating point at 105 C, so the ss sigmas are from 99 draws.

| corner | step, mV per code (mean) | code 0 above code 32, mV | code 63 below code 32, mV | sigma before calibration, mV (draws) | smaller side of the range over sigma |
|---|---|---|---|---|---|
| tt | 0.740 | 23.67 | 22.95 | 2.93 (100) | 7.8 |
| ss_cold | 0.606 | 19.39 | 18.79 | 2.58 (99) | 7.3 |
| ss_hot | 0.676 | 21.62 | 20.95 | 2.63 (99) | 8.0 |
| ff_cold | 0.864 | 27.64 | 26.81 | 3.56 (100) | 7.5 |

The smaller side of the range is at least 7.3 sigma at every corner, and at no corner did a draw lie outside its own range (398 draws in all, the 99 ss draws counted at both temperatures). The step at ss_hot is 0.58 to 0.77 mV over the draws, within the 1.0 mV budget; at ff_cold it reaches 1.02 mV on one draw of 100. After calibration the worst offset over the ten seeds of each corner is -0.92 mV (tt seed 8), well inside the 4 mV limit (CI run of commit 4491953). The step no longer grows with temperature as the fixed unit's did (0.61 to 0.92 mV from ss_cold to ss_hot before), so the range at ss_cold is now the same as before and the range at ss_hot smaller.

The code that the search finds at one temperature does not hold over the whole range on every draw: with the code found at the other end, the offset reaches 6.37 mV on one ff draw of 100 and stays within 3.91 mV on the 99 ss draws (doc/offset_drift_100.txt). The specification's offset row is for a calibration at the temperature of use, and it is met at every corner; over temperature the stage is to be calibrated again (doc/notes/offset-over-temperature.md).

## Noise, supply current and margins

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. We take the hold-phase output noise from .noise with the loop closed, and add the kT/C sampled at the end of track, 2kT/(beta Cs) with beta from the circuit at each corner. The specification's row is at 105 C.

| at 105 C, uV rms | tt | ss_hot | ff_cold |
|---|---|---|---|
| total, estimate | 197.3 | 192.1 | 207.3 |
| hold, from .noise | 166.2 | 163.2 | 174.5 |
| sampled kT/C | 106.2 | 101.3 | 112.0 |
| hold share of the feedback switches | 15.8 | 17.7 | 15.2 |
| hold share of the trim DAC | 29.5 | 27.3 | 31.8 |
| hold share of the OTA and the rest | 162.8 | 159.9 | 170.9 |

The row (at most 250 uV rms) is met at every corner, and the stretch row (at most 180 uV rms) is missed at all three, by 12 to 27 uV (CI run of commit 4491953). The group of the OTA and the rest carries most of the hold part, and the kT/C part is set by the 1 pF capacitors. Each share is the hold noise that goes when its group's device noise is turned off. The drawn cells' extracted devices carry no list of quiet devices, so the sampler, the input switches, the comparator and the other blocks' devices stay in that group with the OTA, and the switches' share is that of the hold bench's stand-ins for the feedback switches.

Phase margins, from AC runs with the loop broken in hold:

| loop | min | typ | max |
|---|---|---|---|
| hold loop, whole circuit | 73.4 deg (ff_cold) | 75.2 deg | 77.4 deg (ss_cold) |
| hold loop, extracted OTA alone (signoff/sika_ota.toml) | 76.4 deg (ff_cold) | 77.6 deg | 79.5 deg (ss_cold) |
| CMFB loop | 88.3 deg (tt) | 88.3 deg | 88.6 deg (ss_cold) |

The hold loop crosses over between 108 MHz (ss_hot) and 189 MHz (ff_cold), and the specification asks for at least 50 degrees on each loop.

Supply current at tt after calibration, each block's supply split out in one calibrate run: doc/supply_by_block.txt, written by `make supply-split` (tcl/supply_split.tcl) at commit b4e978a, 2026-12-24 23:08 UTC, schematic blocks with the extracted OTA.

| block | current, uA | budget line (sika-track architecture, Budgets) |
|---|---|---|
| sika_ota with its bias | 951.6 | 700 |
| IBIAS | 20.0 | 20 |
| sika_trimdac | 37.8 | 30 |
| clock generator, four bootstrapped switches, comparator, sampler, logic buffers | 59.2 | 300 |
| total | 1068.7 | 1050 |

The OTA is 0.252 mA and the DAC 8 uA over their budget lines, and the total 19 uA over the budget's 1.05 mA; the specification's supply-current row (at most 1.7 mA) is met at every corner, in the characteristics table above. This split predates the larger trim DAC and the bootstrapped switches' stiffer bleeder and has not been run again: block runs of 2026-12-25 give the DAC 59.5 uA at tt and each switch 38.6 uA at 20 MHz, and the calibrate bench gives 1.222 mA in all at tt in the CI run of commit 4491953, with the DAC whose unit follows gm (1.177 mA before it).

## Area

The drawn OTA is measured; every other figure is an estimate from the schematic's devices, not a layout. From doc/area.txt, written by `make area` (tcl/area_estimate.tcl) at commit b4e978a, 2026-12-24 23:08 UTC:

| block | area, um2 | how |
|---|---|---|
| sika_ota | 42 237 | drawn, bounding box 173.36 x 243.64 um of build/layout/sika_ota.gds |
| sika_bootswitch, 4 copies | 25 259 | estimate, devices x 2.5 |
| sika_comparator | 5 177 | estimate, devices x 2.5 |
| sika_sampler with the 1 pF capacitors | 3 823 | estimate, devices x 2.5 |
| sika_cal, logic and output buffers | 3 206 | estimate, routed standard cells x 2.0 |
| sika_trimdac | 1 202 | estimate, devices x 2.5 |
| sika_clockgen | 520 | estimate, devices x 2.5 |
| total | 81 423 | of which 39 186 estimated |

The table predates the drawing of the sampler and the bootstrapped switch, and `make area` still estimates both. Their sign-off runs in the CI run of commit 06b90b6 measure them at 4 772.8 um2 for sika_sampler and 5 358 um2 for each copy of sika_bootswitch (21 432 um2 for four), against the estimates of 3 823 and 25 259 above.

The drawn OTA takes 8.2 times its devices' area, against the factor of 2.5 used for the estimates, so analog blocks drawn in its style would take about 3.3 times the estimates above.

## The model

model/sika_track.sv is the stage's real-number model, described in the README's section on the model. Its parameters at each corner come from the model bench of the same CI run, on the same netlists as the transistor runs: the loop bench's DC sweep and crossover on the extracted OTA, the switch's Ron bench, the trim sweep, the noise deck at the corner's own temperature, the code-32 hold bench for the offset, and the sampling network alone for PH1's fall and the sampling instant. None of them comes from the transistor record that the model is compared with (doc/notes/model-parameters.md).

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA DC gain, dB | 65.42 | 64.57 | 60.00 | 69.91 |
| gain-bandwidth in hold, MHz | 151.2 | 154.4 | 114.1 | 199.6 |
| feedback factor in hold | 0.946 | 0.950 | 0.946 | 0.948 |
| input switch Ron, ohm | 20.7 | 29.3 | 31.8 | 15.6 |
| VCMI, V | 0.445 | 0.243 | 0.302 | 0.593 |
| PH1's fall after CLK rises, ns | 0.264 | 0.403 | 0.403 | 0.185 |
| delay of the sampled input after CLK rises, ns | 0.088 | 0.212 | 0.188 | 0.033 |
| injection offset at code 32, mV | -0.520 | -0.443 | -0.483 | -0.596 |
| trim step, mV | 0.718 | 0.584 | 0.655 | 0.838 |
| held-sample noise, uV rms | 174.9 | 150.3 | 192.1 | 161.0 |
| final code, transistors and model | 31, 31 | 31, 31 | 31, 31 | 31, 31 |
| largest difference of 16 held samples, mV | 0.369 | 0.445 | 0.528 | 0.306 |

The agreement row holds the difference to 2 mV at every corner, and the worst is 0.528 mV at ss_hot, against 0.251 mV when the offset and the sampling instant were fitted on the record itself. The transistor record in this bench is 16 held samples of the sine bench's 9.0625 MHz, 0.8 Vpp input, not 64, to keep CI short.

Over a long record the model gives the spectrum that CI can't afford on transistors. `make model-spectrum RUN=...` ran it over 1024 coherent samples at bin 463 (9.043 MHz), 0.8 Vpp, after its own calibration, with each corner's parameters from this run, into doc/model_spectrum.txt (2026-12-25 00:36 UTC, commit 309e170).

| corner | SFDR, dBc | SNDR, dB | noise, uV rms |
|---|---|---|---|
| tt | 82.9 | 64.3 | 175.0 |
| ss_cold | 84.2 | 65.6 | 150.4 |
| ss_hot | 73.6 | 63.0 | 191.9 |
| ff_cold | 83.6 | 65.0 | 161.2 |

With noise drawn on each sample, one bin of 511 holds on average 91 dB less than the 0.4 V carrier at tt (0.4^2 x 1024 / (4 x 175 uV^2)), and the largest of 511 such bins is about 8 dB higher, near 83 dBc. SFDR at tt, ss_cold and ff_cold is therefore set by the noise, and only at ss_hot, where the OTA's gain falls most at the swing ends, does a harmonic stand above it. The 64-sample transistor sine has no device noise and shows the harmonics alone (77.7 dBc at ss_hot, 97.6 dBc at tt). SNDR is set by the noise at every corner, about 10.2 to 10.6 effective bits.

## Plots

![held sine spectrum](sine_spectrum.png)

![settling step](settling_step.png)

![PH1D fall-time sweep](ph1d_sweep.png)

![sika_ota layout](sika_ota_layout.png)

![sika_sampler layout](sika_sampler_layout.png)

![sika_bootswitch layout](sika_bootswitch_layout.png)

The spectrum, settling and offset plots were drawn by `make plots RUN=/tmp/ci-check/build/signoff/sika_track` from the CI run of commit 4491953 (tcl/plot_data.tcl writes the data in doc/plots/, and the gnuplot scripts beside it draw the PNGs). Each plot names its run and the hash of the report it read.

The PH1D sweep is `make ph1d-sweep` at commit b4e978a (2026-12-24 23:06 UTC, 16 min), before the sampler and the switches were drawn and not run since, the transistor sine at tt with the pull-down of PH1D's driver narrowed, and lengthened for the last point, in copies of the sign-off deck (doc/ph1d_sweep.txt). Every point ran without failure.

| pull-down W/L, um | PH1D fall, ps | SFDR, dBc |
|---|---|---|
| 0.80/0.13 (the product) | 200 | 97.6 |
| 0.54/0.13 | 300 | 97.3 |
| 0.40/0.13 | 402 | 97.3 |
| 0.24/0.13 | 603 | 98.2 |
| 0.15/0.13 | 673 | 98.2 |
| 0.15/0.20 | 864 | 98.2 |

SFDR holds within 1 dB from 200 to 864 ps, as bottom-plate sampling intends: PH1 has opened the top-plate switches before PH1D falls, so how fast the input switch turns off should not reach the held sample. The product's driver falls in 200 ps, faster than the architecture's figure of about 300 ps. The 864 ps point is beyond the 800 ps end of the sweep, because the narrowest width reached only 673 ps.

The PH1D plot was redrawn from doc/ph1d_sweep.txt by its own gnuplot script after the script was set to read the fall and SFDR columns, with the sweep's data unchanged. The OTA's layout picture is drawn by `make layout_png` from the layout that `make layout` builds, and a rerun at commit 309e170 on 2026-12-25 gave the committed file byte for byte.

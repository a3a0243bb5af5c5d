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

The figures come from the sign-off run named in the README as the CI run of commit 309e170 (2026-12-24, build/signoff/sika_track of a clean clone), which the later CI run of commit 3da011c repeated with every row's figure the same, at the four corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_hot (ss, 1.08 V, 105 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). Rows at 105 C were run at tt, ss_hot and ff_cold. Every full-circuit figure simulates the OTA extracted from its drawn layout, with the other blocks as schematics and the logic running through d_cosim, and without mismatch. The model bench's figures are block runs on the same netlists at the same corner. min and max name their corner, and typ is tt. The noise is an estimate from .noise in hold plus the sampled kT/C, because ngspice has no periodic noise analysis.

<!-- corner_table: characteristics -->
| parameter | min | typ | max | unit | bench |
|---|---|---|---|---|---|
| gain, held over source amplitude | 0.9984 (ss_hot) | 0.9992 | 0.9995 (ff_cold) |  | sine |
| SFDR, 9.0625 MHz, 0.8 Vpp, 64 samples | 77.73 (ss_hot) | 97.61 | 104.8 (ff_cold) | dBc | sine |
| settling to 0.1% of a 0.4 V step | 11.7 (ff_cold) | 12.08 | 15.06 (ss_cold) | ns | step |
| READY after the release of reset | 9 (tt) | 9 | 9 (ff_cold) | cycles | calibrate |
| supply current after calibration | 1.008 (ss_cold) | 1.069 | 1.126 (ff_cold) | mA | calibrate |
| droop of a held sample at 105 C | 0.0088 (ff_cold) | 0.0286 | 1.21 (ss_hot) | mV/us | droop |
| output noise at 105 C, estimate | 191.9 (ss_hot) | 197.1 | 207.3 (ff_cold) | uV rms | noise |
| of which hold, from .noise | 163.0 (ss_hot) | 166.1 | 174.6 (ff_cold) | uV rms | noise |
| of which sampled kT/C | 101.2 (ss_hot) | 106.1 | 111.8 (ff_cold) | uV rms | noise |
| hold share of the feedback switches | 15.2 (ff_cold) | 15.74 | 17.64 (ss_hot) | uV rms | noise |
| hold share of the trim DAC | 22.84 (ss_hot) | 24.57 | 26.44 (ff_cold) | uV rms | noise |
| hold share of the OTA and the rest | 160.4 (ss_hot) | 163.5 | 171.9 (ff_cold) | uV rms | noise |
| feedback factor in hold | 0.9438 (ff_cold) | 0.946 | 0.9483 (ss_hot) |  | noise |
| hold-loop phase margin | 74.27 (ff_cold) | 75.92 | 77.89 (ss_cold) | deg | loop |
| hold-loop crossover | 108.4 (ss_hot) | 143.8 | 190.7 (ff_cold) | MHz | loop |
| CMFB-loop phase margin | 88.27 (tt) | 88.27 | 88.6 (ss_cold) | deg | loop |
| OTA DC gain at VCM | 60.34 (ss_hot) | 64.89 | 68.85 (ff_cold) | dB | loop |
| OTA DC gain at VCM +-0.2 V | 46.7 (ss_hot) | 61.33 | 67.47 (ff_cold) | dB | loop |
| output common mode 2 us after power-up | 7.817 (ff_cold) | 8.008 | 10.35 (ss_hot) | mV | startup |
| bootstrapped-switch device stress | 0.9547 (ff_cold) | 0.9555 | 0.9883 (ss_cold) | of VDD | stress |
| OTA gain-bandwidth in hold | 114.3 (ss_hot) | 151.7 | 200.6 (ff_cold) | MHz | model |
| input switch Ron at VCM | 16.93 (ff_cold) | 23.02 | 36.03 (ss_hot) | ohm | model |
| trim step, output-referred | 0.3633 (ss_cold) | 0.4929 | 0.5522 (ss_hot) | mV | model |
| trim range, code 0 above code 32 | 11.63 (ss_cold) | 15.79 | 17.68 (ss_hot) | mV | model |
| trim range, code 63 below code 32 | 11.27 (ss_cold) | 15.3 | 17.14 (ss_hot) | mV | model |
| offset at code 32, no mismatch | -0.4039 (ss_hot) | -0.3653 | -0.2738 (ss_cold) | mV | model |
| sampling instant after CLK rises | 0.0283 (ff_cold) | 0.0859 | 0.2119 (ss_cold) | ns | model |
| model against transistors, 16 samples | 0.2262 (ff_cold) | 0.2319 | 0.2513 (ss_cold) | mV | model |
<!-- end -->

## Offset and trim

The offset before calibration is the hold at code 32 in the calibrate bench's search, and the offset after it is the mean of the two holds after READY with a zero input. Each corner ran ten mismatch seeds.

<!-- corner_table: offsets -->
| corner | seeds | before, min to max | before, sigma | after, min to max |
|---|---|---|---|---|
| tt | 10 | -6.04 to 3.01 mV | 3.41 mV | -0.50 to 0.65 mV |
| ss_cold | 10 | -1.96 to 3.71 mV | 1.85 mV | -0.32 to 0.60 mV |
| ss_hot | 10 | -3.54 to 3.40 mV | 2.35 mV | -0.45 to 0.72 mV |
| ff_cold | 10 | -7.50 to 3.35 mV | 4.12 mV | -0.25 to 0.57 mV |
<!-- end -->

![offset histogram](offset_histogram.png)

The trim step and range come from the model bench's trim sweep (benches/model/trim.sp, codes 0, 8 ... 56, 63 in a static hold fixture, scaled to the circuit's feedback factor) on the same netlists in the same CI run. Code 0 moves the held output up and code 63 moves it down, so the range corrects an offset before calibration from minus the upward range to plus the downward one. The spread is the ten seeds' sigma at each corner, a small-sample estimate.

| corner | step, mV per code | code 0 above code 32, mV | code 63 below code 32, mV | offset before, min to max, mV | smaller side of the range over sigma |
|---|---|---|---|---|---|
| tt | 0.493 | 15.79 | 15.30 | -6.04 to 3.01 | 4.5 |
| ss_cold | 0.363 | 11.63 | 11.27 | -1.96 to 3.71 | 6.1 |
| ss_hot | 0.552 | 17.68 | 17.14 | -3.54 to 3.40 | 7.3 |
| ff_cold | 0.448 | 14.34 | 13.90 | -7.50 to 3.35 | 3.4 |

Every seed lies inside its corner's range, with 6.8 mV to spare at worst (ff_cold, -7.50 mV against 14.34 mV). After calibration the worst offset is 0.72 mV (ss_hot seed 3), 1.3 of that corner's steps and well inside the 4 mV limit. The range is narrowest at ss_cold, where the step is smallest, and the spread widest at ff_cold. There the smaller side of the range is 3.4 sigma, so if the spread were Gaussian about zero, which ten seeds can't show, about one part in 1500 would run past it and the search would stop at code 0 or 63 with the rest of the offset left.

## Noise, supply current and margins

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. We take the hold-phase output noise from .noise with the loop closed, and add the kT/C sampled at the end of track, 2kT/(beta Cs) with beta from the circuit at each corner. The specification's row is at 105 C.

| at 105 C, uV rms | tt | ss_hot | ff_cold |
|---|---|---|---|
| total, estimate | 197.1 | 191.9 | 207.3 |
| hold, from .noise | 166.1 | 163.0 | 174.6 |
| sampled kT/C | 106.1 | 101.2 | 111.8 |
| hold share of the feedback switches | 15.7 | 17.6 | 15.2 |
| hold share of the trim DAC | 24.6 | 22.8 | 26.4 |
| hold share of the OTA and the rest | 163.5 | 160.4 | 171.9 |

The row (at most 250 uV rms) is met at every corner, and the stretch row (at most 180 uV rms) is missed at all three, by 12 to 27 uV. The group of the OTA and the rest carries most of the hold part, and the kT/C part is set by the 1 pF capacitors. Each share is the hold noise that goes when its group's device noise is turned off, and they add in squares to the hold figure within 0.1 uV at tt. The drawn OTA's extracted devices carry no list of quiet devices, so the comparator and the other blocks' devices stay in that group with the OTA.

Phase margins, from AC runs with the loop broken in hold:

| loop | min | typ | max |
|---|---|---|---|
| hold loop, whole circuit | 74.3 deg (ff_cold) | 75.9 deg | 77.9 deg (ss_cold) |
| hold loop, extracted OTA alone (signoff/sika_ota.toml) | 76.4 deg (ff_cold) | 77.6 deg | 79.5 deg (ss_cold) |
| CMFB loop | 88.3 deg (tt) | 88.3 deg | 88.6 deg (ss_cold) |

The hold loop crosses over between 108 MHz (ss_hot) and 191 MHz (ff_cold), and the specification asks for at least 50 degrees on each loop.

Supply current at tt after calibration, each block's supply split out in one calibrate run: doc/supply_by_block.txt, written by `make supply-split` (tcl/supply_split.tcl) at commit b4e978a, 2026-12-24 23:08 UTC, schematic blocks with the extracted OTA.

| block | current, uA | budget line (sika-track architecture, Budgets) |
|---|---|---|
| sika_ota with its bias | 951.6 | 700 |
| IBIAS | 20.0 | 20 |
| sika_trimdac | 37.8 | 30 |
| clock generator, four bootstrapped switches, comparator, sampler, logic buffers | 59.2 | 300 |
| total | 1068.7 | 1050 |

The OTA is 0.252 mA and the DAC 8 uA over their budget lines, and the total 19 uA over the budget's 1.05 mA; the specification's supply-current row (at most 1.7 mA) is met at every corner, in the characteristics table above.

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

The drawn OTA takes 8.2 times its devices' area, against the factor of 2.5 used for the estimates, so analog blocks drawn in its style would take about 3.3 times the estimates above.

## The model

model/sika_track.sv is the stage's real-number model, described in the README's section on the model. Its parameters at each corner come from the model bench of the same CI run, on the same netlists as the transistor runs (the loop bench's DC sweep and crossover on the extracted OTA, the switch's Ron bench, the trim sweep, the noise deck at the corner's own temperature, and the timing and offset of the transistor record).

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA DC gain, dB | 64.82 | 63.87 | 59.77 | 68.86 |
| gain-bandwidth in hold, MHz | 151.7 | 154.7 | 114.3 | 200.6 |
| feedback factor in hold | 0.948 | 0.952 | 0.948 | 0.951 |
| input switch Ron, ohm | 23.0 | 34.5 | 36.0 | 16.9 |
| PH1's fall after CLK rises, ns | 0.285 | 0.437 | 0.437 | 0.200 |
| sampling instant after CLK rises, ns | 0.086 | 0.212 | 0.190 | 0.028 |
| injection offset at code 32, mV | -0.365 | -0.274 | -0.404 | -0.335 |
| trim step, mV | 0.493 | 0.363 | 0.552 | 0.448 |
| held-sample noise, uV rms | 175.0 | 150.4 | 191.9 | 161.2 |
| final code, transistors and model | 31, 31 | 31, 31 | 31, 31 | 31, 31 |
| largest difference of 16 held samples, mV | 0.232 | 0.251 | 0.248 | 0.226 |

The agreement row holds the difference to 2 mV at every corner, and the worst is 0.251 mV at ss_cold. The transistor record in this bench is 16 held samples of the sine bench's 9.0625 MHz, 0.8 Vpp input, not 64, to keep CI short.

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

The spectrum, settling and offset plots were drawn by `make plots RUN=/tmp/ci-check/build/signoff/sika_track` from the CI run of commit 309e170 (tcl/plot_data.tcl writes the data in doc/plots/, and the gnuplot scripts beside it draw the PNGs). Each plot names its run and the hash of the report it read.

The PH1D sweep is `make ph1d-sweep` at commit b4e978a (2026-12-24 23:06 UTC, 16 min), the transistor sine at tt with the pull-down of PH1D's driver narrowed, and lengthened for the last point, in copies of the sign-off deck (doc/ph1d_sweep.txt). Every point ran without failure.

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

# sika-track

sika-track is the input stage of a 20 MS/s, 10-bit ADC on IHP SG13G2: a fully differential flip-around track-and-hold with bottom-plate sampling and a start-up offset calibration. It runs from 1.08 to 1.32 V over -40 to 105 C, samples 0.8 Vpp differential onto 1 pF per side and drives the ADC's 1 pF sampling load on each output.

PH1 opens the switches that hold the capacitors' top plates at the OTA's input common mode, and only then does PH1D open the bootstrapped input switches. The charge that the PH1 switches leave behind is therefore the same for every sample. At reset a binary search trims that charge error and the OTA's own offset away through a 6-bit current DAC, with a StrongARM comparator judging each held offset, and READY rises nine clock cycles after the release of reset.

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

RESULTS_TABLE

## Using the block

| port | direction | use |
|---|---|---|
| INP, INN | in | differential input, common mode VDD/2, 0.8 Vpp differential full scale |
| OUTP, OUTN | out | held output, 1 pF load per side |
| VCM | in | common-mode reference, VDD/2 |
| IBIAS | in | 20 uA bias current into the pin |
| CLK | in | 20 MHz sample clock, high is hold |
| CAL, TRIM0 to TRIM5 | in | from sika_cal (rtl/sika_cal.sv) |
| CMP | out | comparator decision to sika_cal |
| VDD, VSS | supply | 1.08 to 1.32 V |

rst_n of sika_cal must stay low, with CLK running, for at least 2 us after VDD and IBIAS are up, so that the OTA and its CMFB have started before the search. The search skips the decisions of the first two edges after the release, reads CMP at edges 3 to 8, drops cal at edge 8 and raises READY at edge 9. The first sample taken after READY is a normal one, and records start with the sample after it.

## Building and testing

The project needs these tools on the machine: ngspice 45 with the OSDI models of the kit, Icarus Verilog 13 with ngspice's ivlng library for d_cosim, the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib and tcltest, and the sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the sine at typical, printing gain and SFDR |
| `make test` | runs the tcltest cases of the measurements, then `signoff run` whole on each configuration in signoff/ |
| `make comparator` | the comparator's block bench at ss_cold, printing its integration time |
| `make block CELL=sika_ota CORNER=ss_hot` | any block bench at one corner |

.ci/run installs the Debian packages it uses, runs `make test` with an empty HOME, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

## Files

| folder | contents |
|---|---|
| spice/ | one SPICE subcircuit a cell, and sika_track.spice, the top level |
| rtl/ | sika_cal.sv and the d_cosim wrapper with its bridges and output buffers |
| benches/ | the full-circuit ngspice decks, and block benches in benches/block/ |
| tcl/ | the measurements (coherent SFDR and sine fit, settling, droop, device stress, pulse and edge counts), the benches' post script and the block runner |
| tests/ | tcltest cases, with their inputs in tests/cases/ |
| signoff/ | the configuration, the project's copy of the locked limits, and the pending list |
| doc/ | the design review, block notes and the notes on design failures |

RUNTIME

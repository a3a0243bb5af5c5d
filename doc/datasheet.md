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

The figures come from the sign-off run named in the README as the CI run of commit COMMIT, at the four corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ss_hot (ss, 1.08 V, 105 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). Rows at 105 C were run at tt, ss_hot and ff_cold. Every full-circuit figure simulates the OTA extracted from its drawn layout, with the other blocks as schematics and the logic running through d_cosim, and without mismatch. The model bench's figures are block runs on the same netlists at the same corner. min and max name their corner, and typ is tt. The noise is an estimate from .noise in hold plus the sampled kT/C, because ngspice has no periodic noise analysis.

<!-- corner_table: characteristics -->
<!-- end -->

## Offset and trim

The offset before calibration is the hold at code 32 in the calibrate bench's search, and the offset after it is the mean of the two holds after READY with a zero input. Each corner ran ten mismatch seeds.

<!-- corner_table: offsets -->
<!-- end -->

![offset histogram](offset_histogram.png)

TRIM

## Noise, supply current and margins

NOISE

SUPPLY

## Area

AREA

## The model

MODEL

## Plots

![held sine spectrum](sine_spectrum.png)

![settling step](settling_step.png)

![PH1D fall-time sweep](ph1d_sweep.png)

![sika_ota layout](sika_ota_layout.png)

PLOTS

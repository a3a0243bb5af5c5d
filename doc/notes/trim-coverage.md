# Trim range against the offset before calibration

The trim DAC must reach any offset that the track-and-hold can show before calibration, or the search stops at code 0 or 63 with the rest of the offset left. We now ask that the smaller side of the range be at least 5 sigma of that offset at every corner, with sigma taken from at least 100 mismatch draws.

## Cause

With the first DAC (unit 0.5 um by 4 um, a tenth of IREF) the datasheet gave the smaller side as 3.4 sigma at ff_cold, 14 mV against 4.1 mV, with the sigma from ten seeds. The range was sized for the 3 mV design sigma and was already short of its own budget line of 19 mV at ff_cold, so it had no room for the wider spread of the fast, cold corner.

## Bench

The offset32 bench holds a zero input in calibration at a fixed code, with no search and no logic. CAL and the trim bits come from fixed sources, and the clock generator's mode latch starts in calibration. Code 32 is held at edges 1 and 2, code 0 at edge 3 and code 63 at edge 4, so the range on each side comes from the same draw as the offset. The bench prints the hold of edge 2 at code 32 as offset32_mv, the holds at codes 0 and 63, and the range on each side (above_mv, below_mv). It runs through signoff, so the OTA and the other drawn cells are simulated from their extracted netlists, and 100 draws take about 14 minutes at three runs at a time.

The hold of edge 2 is where the calibrate bench reads its offset before calibration. On three draws at tt the two benches agreed within 0.22 mV, and without mismatch the offset32 bench gave -0.186 mV against the calibrate bench's -0.201 mV. Between the first and the second hold the offset still moves by up to 0.6 mV (ff_cold). It settles by about a factor of three a cycle, and on a draw at tt followed over eleven holds the second hold lay 0.05 mV from the settled value.

Two settings were needed for the runs to finish:

- trtol is 1, the value that ngspice takes in every bench that runs the logic through d_cosim. At the default of 7, about one run in eight stopped with a time step too small 2 ns into a track phase.
- The folding nodes TRIMP and TRIMN get a .nodeset of 0.25 V and CMFB one of VDD - 0.5 V, beside that of the outputs. With the outputs' alone the operating point failed on two of 30 draws at ss_cold, and with the folding nodes added one draw spent ten minutes in the transient operating point. The added values leave the result of a draw that converged without them unchanged. With all of them one draw of 30 at ss_cold (seed 21 of the last run) still finds no operating point, so the bench is not yet robust at ss_cold, while tt and ff_cold ran 200 draws each without a failure.

tcl/trim_coverage.tcl runs the bench through signoff at each corner, three runs at a time, reads every draw's log and writes doc/trim_coverage.txt. Any draw that stopped, printed no value, or was not held in calibration fails the whole corner.

## Fix

The unit current was raised from a tenth to a sixth of IREF. Every unit is now 0.8 um by 4 um, the reference is six such units, and the half unit is 0.8 um by 8 um. Each bit keeps its units as fingers of one device. The switches of bits 3 to 5 were widened to carry four units per um, so no tail node rises above 0.59 V at tt and the units keep their headroom. The step grows by 1.67 at every corner:

| corner | step before, mV | step after, mV | code 0 above code 32, after, mV | code 63 below code 32, after, mV |
|---|---|---|---|---|
| tt | 0.505 | 0.842 | 26.95 | 26.11 |
| ss_cold | 0.374 | 0.623 | 19.94 | 19.33 |
| ss_hot | 0.567 | 0.947 | 30.31 | 29.37 |
| ff_cold | 0.458 | 0.763 | 24.41 | 23.67 |

These are offset32 runs without mismatch, with the step taken as the distance from code 0 to code 63 over 63. The step at ss_hot stays within its 1.0 mV budget with 5% to spare, and the largest of 30 draws there was 0.99 mV.

## Runs

Every run was made on 2026-12-25 with the DAC named in the table. The first used the cells of commit ecaa4dd with the OTA extracted. The later ones followed the working tree, in which the sampler and then the bootstrapped switch were drawn as well, and signoff simulated every drawn cell from its extracted netlist.

| run folder | corners | samples | DAC | cells from their layout |
|---|---|---|---|---|
| build/work_trim/before_ff | ff_cold | 100 | first | OTA |
| build/work_trim/coverage | tt, ff_cold | 100 each | new | OTA, sampler |
| build/work_trim/coverage_ss | ss_cold, ss_hot | 30 each | new | OTA, sampler |
| build/work_trim/coverage_final | tt, ff_cold | 100 each | new | OTA, sampler, switches |
| build/work_trim/coverage_ss_final | ss_cold | 30 | new | OTA, sampler, switches |

The coverage_ss_final run is the only one that selected KLU, which the bench took up after the others had started. The coverage_final run made doc/trim_coverage.txt with `tclsh tcl/trim_coverage.tcl build/work_trim/coverage_final doc/trim_coverage.txt` and took 37 minutes.

## Results

| corner | run | samples | DAC | sigma, mV | smaller side, mV | smaller side over sigma | draws outside the range |
|---|---|---|---|---|---|---|---|
| ff_cold | before_ff | 100 | first | 3.70 | 14.09 | 3.81 | 0 |
| ff_cold | coverage | 100 | new | 3.71 | 23.91 | 6.44 | 0 |
| ff_cold | coverage_final | 100 | new | 3.57 | 23.82 | 6.67 | 0 |
| tt | coverage | 100 | new | 2.84 | 26.32 | 9.28 | 0 |
| tt | coverage_final | 100 | new | 2.89 | 26.25 | 9.09 | 0 |
| ss_cold | coverage_ss | 29 | new | 2.65 | 19.19 | 7.24 | 0 |
| ss_cold | coverage_ss_final | 29 | new | 2.68 | 19.15 | 7.15 | 0 |
| ss_hot | coverage_ss | 30 | new | 2.22 | 29.24 | 13.19 | 0 |

The smaller side is the mean over the draws of the range below code 32. One draw of the 30 at ss_cold is missing from each ss_cold run, because its operating point did not converge, so tcl/trim_coverage.tcl failed those runs and their figures were taken from the 29 logs that remain.

In the first two runs the draws of one seed are the same device draws, so they can be compared one by one. At ff_cold the offset of a draw moved by 0.16 mV rms between them, with a correlation of 0.999, and the range of each draw grew by 1.68 to 1.71. The larger DAC, and the drawn sampler, left the spread as it was. The widest draw (seed 28, 9.5 mV) was left 4.3 mV short of the end of its range before and 14.0 mV after. Once the switches were drawn the devices were numbered afresh and the seeds gave new draws, so the last run is a new sample with about the same spread.

The range of single draws is up to 14% narrower than the mean (20.6 mV below code 32 at ff_cold), and it is 5.5 sigma even there. At ss_cold the spread of 29 draws is 2.65 to 2.68 mV, well above the 1.85 mV of the ten seeds in the datasheet, and the first DAC would have reached only about 4.4 sigma there.

## Costs

- The DAC draws 59.5 uA at tt instead of 38.0 uA, against its budget line of 30 uA. The total does not change (1268.9 against 1268.6 uA in the offset32 bench, and 1.1765 mA against 1.1766 mA in the calibrate bench), because the folding sinks are fixed and the top devices give up what the DAC adds.
- The cascode current on each side falls by about 11 uA at code 32.
- The DAC's share of the hold noise at ff_cold and 105 C rises from 26.4 to 33.3 uV rms, while the total falls from 207.1 to 206.3 uV rms with the lower cascode current.
- After calibration at tt without mismatch the search ends at code 31 with 0.21 mV, against 0.12 mV before. The residue can now reach half of a 0.95 mV step at ss_hot.

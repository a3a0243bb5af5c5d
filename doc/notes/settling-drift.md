# Step settling against a drifting final value

The step bench stretches one hold to 200 ns and counted settling against the held value at its end. In the CI run of commit ecaa4dd that value still moved after 20 ns: at ss_cold it was 0.34 mV above the 200 ns value at 20 ns, 0.30 mV at 40 ns, 0.23 mV at 100 ns and 0.14 mV at 150 ns, which is 85% of the 0.4 mV band. Settling at ss_cold therefore depended on where the final value was read.

## Cause

A 1.1 us stretch of the hold at ss_cold, with the OTA's inner nodes saved (the step bench with the hold lengthened, 2026-12-25), showed the output common mode falling from 0.532 V at 20 ns to 0.404 V at 1 us while CMFB stayed within 5 mV. In hold CMFB is held only by the charge of the 50 fF sense capacitors, so that charge was changing. The weak PMOS of the CMFB DC path (xmlkp, xmlkn) take their gate from a diode at vbref, the level that CMFB holds. With a full-scale differential output one output sits 0.2 V above CMFB and becomes the source of its leak device, whose VSG then grows by 0.2 V. In subthreshold at -40 C that is a factor of about 10^4, so that device carries nanoamperes into CMFB and the held common mode moves. The top plates follow the outputs down, and the OTA turns the common-mode shift into a differential drift of about 1.2 mV/us that grows as the input common mode falls (6 mV over 1 us at ss_cold).

The same run with the two leak devices taken out of the extracted netlist cut the differential drift between 20 and 200 ns from 0.36 to 0.08 mV, but the common mode then rose by 0.19 V over 1 us, so a second charge path of the same size into CMFB remains and was not found. At tt the drift is 0.014 mV/us and at ff_cold 0.004 mV/us.

Within an ordinary hold of 25 ns the drift at its measured rate is 0.03 mV at ss_cold and 0.02 mV at ss_hot, 7% and 5% of the band. The circuit fault remains: a DC path whose current does not grow with the differential output. It is listed for the OTA's revision and stands in signoff/pending.

## Fix in the measurement

The step post fits a line to the stretched hold from 40 to 100 ns, after the loop has settled and while the drift is still nearly straight, and judges settling against that line over the first 100 ns (measure::settle_time with a reference line). It prints the drift's slope (drift_mv_per_us), the distance of the 200 ns value from the line at 20 ns (drift_to_end_mv), and settling against the 200 ns value as before (settle_end_ns).

| corner | settle_ns, against the drift line | settle_end_ns, against the value at 200 ns | drift_mv_per_us | drift_to_end_mv |
|---|---|---|---|---|
| tt | 12.132 | 12.125 | 0.014 | 0.006 |
| ss_cold | 12.169 | 15.648 | 1.186 | 0.342 |
| ss_hot | 15.467 | 15.038 | 0.729 | 0.130 |
| ff_cold | 11.770 | 11.771 | 0.004 | 0.001 |

These are the reworked step bench (code 32 from fixed levels, 0.2 ns step bound) on the extracted OTA with the other cells as schematics, in a clone of commit ecaa4dd with this change, on 2026-12-25. At ss_hot settling against the line reads 0.4 ns later, because the ringing near 14 ns is judged against a reference that no longer sits 0.13 mV off, and ss_hot becomes the worst corner.

With the sampler and the bootstrapped switches extracted as well (the CI run of commit b3116ba):

| corner | settle_ns, against the drift line | settle_end_ns, against the value at 200 ns | drift_mv_per_us | drift_to_end_mv |
|---|---|---|---|---|
| tt | 14.909 | 14.936 | 0.010 | 0.006 |
| ss_cold | 12.855 | 15.470 | 1.018 | 0.305 |
| ss_hot | 16.365 | 16.088 | 0.586 | 0.108 |
| ff_cold | 12.617 | 12.617 | 0.007 | 0.000 |

Settling at tt grew from 12.1 to 14.9 ns with the drawn switches, still 5 ns inside the row.

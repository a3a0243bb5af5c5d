# The booster fault and the row that catches it

The planted fault that swaps the inputs of the OUTP-side NMOS booster was caught by the noise row up to the CI run of commit 3da011c. In the CI run of commit b7150af, with the sampler and the bootstrapped switches extracted and the larger trim DAC, the faulted copy gave 226.8 uV at tt, 204.8 uV at ss_hot and 242.4 uV at ff_cold (all at 105 C), under the 250 uV limit, so that check failed with "no item of spec:noise went from pass to fail".

## Cause

The swapped booster turns its feedback around the cascode positive and the OTA's gain collapses, which shows in the noise bench as a feedback factor of 0.71 to 0.92 instead of 0.94 and a larger kT/C. How far the noise rises depends on the rest of the circuit's noise, which is slightly lower now, so the margin of the catch was thin from the start.

## What was tried

- The fault names the hold-loop phase margin row instead. On a copy of commit b7150af with the patch applied, the loop bench gave -263.6 degrees at tt and -262.4 degrees at ff_cold against a limit of 50, with a gain at the swing ends of 24 to 26 dB. At ss_cold it found no operating point at all, and the CI run of commit b3116ba failed the fault check with "no item of spec:hold_loop_pm went from pass to fail (error ... 1 of 4 runs gave no value)": signoff counts a run that gives no value as no catch.
- .nodeset lines on the folding nodes and CMFB of the hold bench, as the calibrate bench has them, did not bring the faulted loop bench at ss_cold to an operating point.
- On the same faulted copy the step bench settled within 20 ns at every corner (15.0 to 20.0 ns), the droop bench read 0.15 to 1.01 mV/us, and the OTA's own configuration (signoff/sika_ota.toml) kept a hold-loop margin of 72 to 81 degrees, so none of those rows catches it either.
- Swapping both NMOS boosters' inputs lowered the noise (178 to 194 uV) and left the same ss_cold failure.

## Fix

The fault now names function_typical, the gain of the one sine at tt, which its copy still simulates. On a clone of commit 233ef61 with the patch applied, `signoff sim signoff/sika_track.toml sine --corner tt` (2026-12-25, 431 s on an idle machine) gave a gain of 0.95356 against the row's 0.98 to 1.02, with SFDR 66.14 dBc. The offset before calibration read -37.8 mV there, beyond the trim range, and the search ended at code 0. The function row misses at tt by the same figure, but a fault on it would rerun the sine at all four corners, about four times the time.

The faults check costs one sine run at tt in place of four loop runs. The patch still changes the schematic and the drawing alike.

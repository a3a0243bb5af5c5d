# The booster fault no longer moves the noise row past its limit

The planted fault that swaps the inputs of the OUTP-side NMOS booster was caught by the noise row up to the CI run of commit 3da011c. In the CI run of commit b7150af, with the sampler and the bootstrapped switches extracted and the larger trim DAC, the faulted copy gave 226.8 uV at tt, 204.8 uV at ss_hot and 242.4 uV at ff_cold (all at 105 C), under the 250 uV limit, so that check failed with "no item of spec:noise went from pass to fail".

## Cause

The swapped booster turns its feedback around the cascode positive and the OTA's gain collapses, which shows in the noise bench as a feedback factor of 0.71 to 0.92 instead of 0.94 and a larger kT/C. How far the noise rises depends on the rest of the circuit's noise, which is slightly lower now, so the margin of the catch was thin from the start.

## Fix

The fault now names the hold-loop phase margin row. On a copy of commit b7150af with the patch applied, the loop bench gave -263.6 degrees at tt and -262.4 degrees at ff_cold against a limit of 50, a gain at the swing ends of 24 to 26 dB, and at ss_cold no operating point at all. The loop bench takes a few seconds a corner, against the noise bench's 20 s. The step bench on the same copy still settled within 20 ns at every corner (15.0 to 20.0 ns), so it would not have caught the fault either.

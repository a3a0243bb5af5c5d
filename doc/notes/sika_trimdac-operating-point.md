# Trim DAC: an operating point not found on one draw in a hundred

## Failure

With the gm replica in the trim DAC, `make trim-coverage` on commit b6be1b0 (2026-12-25) lost one tt draw of 100 (sample 24): .op failed through dynamic gmin, true gmin and source stepping, and the transient fallback stopped with a time step too small and NaN on every node. The 100-draw drift sweep on the same commit lost one ss draw of 100 (seed 53) the same way, at 105 C. With the fixed-share DAC before it, 200 tt and ff_cold draws had run without a failure.

## Cause

A copy of the failing tt draw with only the DAC put back as it was found its operating point, so the new devices cause it. The replica has no state without current (its tail, gate chain and mirrors all run from IREF), so we read it as Newton losing its way among the new high-impedance nodes rather than as a second operating point. It is marginal: a .nodeset on any one of rs, vga, da, db, pa or ng alone let that draw converge, while one on vpu or vgb alone did not. This was not traced further.

## Fix

Every full-circuit bench (calibrate, drift, droop, offset32, sine, step, stress, and hold.inc for the hold fixtures) sets .nodeset on the replica's tail (VDD - 0.25 V), its gate level (VDD - 0.6 V) and its two drains (0.42 and 0.46 V), near their levels at every corner. With them both failing draws converged: tt sample 24 in a copy, ss seed 53 rerun whole (-1.29 and +0.08 mV in normal mode at code 32), and the trim-coverage rerun on commit a32d638 lost no draw of 200. The startup bench starts from zero with uic and needs none. A circuit whose operating point does not lean on hints would be better, and stays open with the DAC's drawing.

# Startup bench: a measure on an expression

The first whole CI run (2026-12-24) gave no startup figure at any corner. The bench measured the common mode with `meas tran cm find v(outp)/2 + v(outn)/2 - v(vcm_ideal) at=...`, and ngspice's `meas ... find` takes one vector, not an expression: it failed with "bad syntax of WHEN", and cm_error_mv was left empty, so the row had nothing to judge. The bench had been written but not run at a corner before the whole run.

Fix: the common mode is made a vector with `let` first and then measured. The offset after the search, read by the same run, was 0.12 mV at tt.

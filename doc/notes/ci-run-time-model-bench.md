# CI over its 30 minutes with the model bench

The first CI run with the model, logic and flow benches took 2284 s for `make test` and 38 min 6 s in all (a clean clone of commit 309e170, 2026-12-24), and the next 2144 s and 35 min 48 s (commit 3da011c, 2026-12-25). The last run before them, of commit 66baea9, took 1749 s.

## Cause

- The model bench runs the sine deck through calibration and 16 held samples at each corner, with its block runs beside it: 831 to 921 s of runs over the four corners.
- Its planted fault (the comparator's inputs swapped) runs the whole model bench again at every corner. These four runs of about 200 s start only as workers come free near the end of the bench runs, so they lengthen the tail of the run.
- Everything else is close to the earlier run: the bench runs summed to 13 065 s against 12 212 s, and most of the difference is the model bench.

## Fix

The bench changes of doc/notes/bench-run-time.md (no logic where no row needs it, step bounds, KLU) brought the runs back under their aim with three cells extracted: the CI runs of commits b7150af and b3116ba took 24 min 24 s and 24 min 32 s on 8 cores, and their bench runs summed to 8 403 s in the first of them. The model bench and its planted fault are unchanged.

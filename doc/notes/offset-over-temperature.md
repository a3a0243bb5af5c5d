# Offset over temperature: what moves, and a trim that follows the input pair's gm

sika-track calibrates once, at start-up, and the die may then move over the whole range from -40 to 105 C. The code that the search finds at one end must therefore hold at the other. With the first trim DAC it did not: the unit was a fixed share of IBIAS, so the output-referred step grew with the input pair's falling gm, and the offset itself moved with temperature as well.

## Bench

benches/drift.sp holds a zero input with no logic. CAL and the trim bits come from fixed sources: code 32 is held at clock edges 1 and 2 (held32), code 0 at edge 3, code 63 at edge 4 and code 32 again at edge 5 (held32b), all in calibration mode, and CAL then falls, so edges 6 and 7 hold code 32 in normal mode (normal32, their mean). The deck runs the transient twice, at -40 C and at 105 C, in one ngspice run, and prints every figure with the suffix _cold or _hot. Both ends of one mismatch draw thus come from the same devices. No locked corner is ff at 105 C, so the bench sets its temperatures itself, and signoff runs it at ss_cold and ff_cold only for their process, supply and passives. A run takes about 125 s for both ends, with three cells extracted.

`make offset-drift` (tcl/offset_drift.tcl) runs it through signoff with ten mismatch draws at ss (1.08 V, wcs) and at ff (1.32 V, bcs), and a draw without mismatch at each, and writes doc/offset_drift.txt. From each draw's holds it derives the code that the search would find at each end: starting from code 0, each bit from the MSB is tried and kept when the calibration hold at the trial code is above zero. The MSB's trial, code 32, is held at edge 2 in the search as in the bench, so it reads held32. The later trials are held at edges 3 to 7, by which a hold at a fixed code has moved (held32b lies 0.20 to 0.36 mV below held32 at ss and -40 C, 0.27 to 0.38 mV at 105 C, with the new DAC), so they are read from the straight lines through codes 0 (edge 3), 32 (held32b, edge 5) and 63 (edge 4). The offset in normal mode at a code is normal32 moved by the step of those lines between code 32 and that code. A first version read every trial, and the normal-mode offset, from lines through held32 instead; it moved the derived code by one on some draws and the worst cross-held offsets by up to 0.25 mV, and the figures below are all from the version described. The cross-held offsets are then the offset at 105 C with the code found at -40 C, and at -40 C with the code found at 105 C.

## What moves: the split by source

`make offset-split` (tcl/offset_split.tcl) copied every ss draw's run folder once for each group of devices and ran the copies with every other transistor's mismatch scaled to 1e-9 of the kit's figure. The scale comes from a generated copy of the kit's lv MOS mismatch library in which each agauss spread is multiplied by a parameter mmscale; a very small scale keeps ngspice's random draws in the same order, so a copy with every group at full scale gave the draw's own offset (seed 1, -5.28133 and -5.32051 mV at -40 and 105 C, as the draw itself). A group's share of the change from -40 to 105 C is the change of its copy less that of the copy with no transistor mismatch.

From doc/offset_split.txt (the ss draws of the run below, commit 28ef55a, first DAC; 2026-12-25 16:10 UTC), rms over the ten draws:

| source | change of normal32 from -40 to 105 C, rms over 10 draws, mV |
|---|---|
| whole draw | 1.194 |
| input pair (xmin1, xmin2) | 1.282 |
| folding sinks (xmsinkp, xmsinkn) | 0.260 |
| PH1 top-plate switches | 0.002 |
| trim DAC | 0.005 |
| passives (no transistor mismatch) | 0.001 |
| rest (every other device, and what the groups do together) | 0.174 |

The input pair carries almost all of it, up to 2.39 mV on seed 6, in both directions. The PH1 switches' charge at VCMI, which the plan held likely, moves nothing that differs between the sides, and neither do the sampling capacitors. A pair's offset has two parts: its threshold mismatch, which is a voltage and nearly flat over temperature, and its current-factor mismatch (the kit draws each device's length with 2 nm sigma, 1.5% of 0.13 um), which is a share of the drain current and so enters the offset as that share over gm/Id, growing as gm/Id falls with heat. A trim step that follows gm cancels the first for good and the second only at the temperature where it was found; a fixed trim current does the opposite. One calibration at one temperature cannot tell the two apart, so no single trim law removes both.

## Before the change

The first DAC, from the run of `make offset-drift` on a clean clone of commit 28ef55a (2026-12-25, started 15:36 UTC), output-referred step as (held0 - held63)/63 and normal32 per draw:

| process | step at -40 C, mV | step at 105 C, mV | normal32 change, rms over 10, mV | largest change, mV | largest cross-held offset, mV |
|---|---|---|---|---|---|
| ss | 0.57 to 0.66 | 0.90 to 0.98 | 1.19 | +2.02 (seed 6) | +4.56 (seed 6, 105 C with the -40 C code 25) |
| ff | 0.70 to 0.81 | 1.03 to 1.11 | 1.50 | +2.65 (seed 6) | +1.98 (seed 6, 105 C with the -40 C code 36) |

The step grew 1.52 times at ss and 1.41 times at ff, and at ff 105 C it passed 1.0 mV on every draw. At ss the drift of the offset follows no sign, and the growing step adds to it: on seed 6 the offset moves by +2.02 mV and the code found cold, 7 below 32, takes 7 times 0.33 mV more at 105 C. At ff the draws' offsets grow with heat in proportion to their size (the five draws above +3 mV all grew, by 0.8 to 2.6 mV), which a growing step happens to follow, so ff came out better than ss.

An estimate shows the trade: over the ten draws' normal32 from that run, with a step s at -40 C (0.6 mV at ss, 0.75 at ff) and r s at 105 C, each end's code taken as the nearest to cancel its offset and the other end's offset left with it (a few lines of Python run by hand on the logs, not part of the project): at ss the worst falls from 4.16 mV at r = 1.5 to 2.06 at r = 1.0 and 1.76 at r = 0.9, while at ff it falls from 3.17 mV at r = 0.9 to 1.63 at r = 1.4. ss wants a step that follows gm or more, ff one that grows. With one law for both, the worst lies near 2.5 mV on this estimate, at r near 1.1 for ss and 1.0 for ff. That is what we take as reachable with a start-up calibration and one trim law; it is short of a 2 mV aim, and within the offset row's 4 mV.

## The change

The trim DAC's unit now follows the input pair's gm (spice/sika_trimdac.spice, section GM REPLICA). A PMOS pair biased by a fixed share of IBIAS, as the input pair is, sits at a gate level that copies the VCMI generator and is driven by a fixed 14 mV from 4 uA in an rppd resistor (170 ppm/K). The difference of its drain currents is gm times 14 mV. Both drains see equal NMOS diodes, so they sit about 40 mV apart at every corner and temperature, and the pair's output conductance adds almost no temperature term; mirrors of the two currents meet at a PMOS diode that carries their difference, and that diode is the units' gate. The ports are unchanged, so the drawn OTA is untouched.

Three points of the design came out of runs on copies, each at ss without mismatch in an ideal-IREF deck and then in the drift bench:

- A subtraction with a narrow diode on the high side let the two replica drains sit 61 mV apart at -40 C and 122 mV at 105 C, and the step still grew 1.28 times at ss. Equal diodes on both drains hold them 39 to 43 mV apart.
- With the gate chain's sink in weak inversion and its drain up to 0.25 V from its diode's, the 14 mV moved by 13% between -40 and 105 C, which we read as drain-induced barrier lowering. The sink and the mirrors now run in moderate or strong inversion, with the replica's gates lifted (the resistor drop above the gate diode is 0.08 V, not VCMI's 0.28 V) so its drains have room above the NMOS diodes.
- A replica at a lower density than the input pair (W/L 160 at 12 uA, against 431 at 130 uA) grows a little more from 105 to -40 C than one at the pair's density (1.48 against 1.45 times in the ideal-IREF deck at ss), which helps, since some of the step's growth comes from outside the pair's gm.

## After the change

The same runs with the new DAC (working tree of commit 28ef55a with only spice/sika_trimdac.spice changed, to the file committed in b6be1b0; `make offset-drift`, 2026-12-25, runs started 15:53 UTC, results written 16:07 UTC):

| process | step at -40 C, mV | step at 105 C, mV | step growth, nominal draw | largest cross-held offset, mV |
|---|---|---|---|---|
| ss | 0.49 to 0.73 | 0.60 to 0.77 | 1.12 | +3.25 (seed 6, 105 C with the -40 C code 24) |
| ff | 0.71 to 1.02 | 0.71 to 0.90 | 0.92 | +3.45 (seed 6, 105 C with the -40 C code 36) |

Seed by seed, the larger of the two cross-held offsets in size, before and after:

| seed | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| 1 | 2.52 | 0.24 | 1.60 | 2.12 |
| 2 | -3.20 | 2.05 | 1.02 | 2.02 |
| 3 | 1.28 | 0.68 | 1.52 | 1.84 |
| 4 | 1.28 | 1.17 | 0.76 | 0.63 |
| 5 | 2.88 | 1.89 | 0.44 | 1.83 |
| 6 | 4.56 | 3.25 | 1.98 | 3.45 |
| 7 | 1.61 | 2.18 | 1.17 | 3.30 |
| 8 | 1.43 | 1.08 | 1.26 | 1.61 |
| 9 | 1.52 | 1.46 | 0.17 | 2.55 |
| 10 | 1.15 | 1.12 | -0.77 | 0.71 |

Every cross-held offset is now within 4 mV, the worst 3.45 mV against 4.56 before. ss gained on nine draws of ten and ff lost on eight, as the estimate above foresaw: ff's offsets grow with heat and no longer find a growing step to follow them. The step holds its budgets at the corners that name them (1.0 mV or less at ss_hot: 0.77 at most; a range of 19 mV or more each way at ff_cold: 22.1 mV at least), and at ff 105 C it is now under 1.0 mV on every draw. It is no longer a fixed share of IBIAS, so its spread over the draws is wider, 11% sigma at ss and -40 C against 5% before: the difference is gm times 14 mV, where both gm and the 14 mV carry the mismatch of ITRIM's mirror in the OTA, and the difference is a third of the currents that the mirrors carry. One ff_cold draw of ten had a step of 1.02 mV, above the 1.0 mV that the budget holds at ss_hot.

The held common mode after a cold start falls with the DAC's smaller current at ss_hot: the startup bench at ss_hot without mismatch read 12.69 mV against 18.68 mV in the CI run of commit 056b0f6 (`tclsh tcl/block.tcl startup ss_hot` on the working tree with the new DAC, 2026-12-25).

## On 100 draws

`make offset-drift-sweep` ran the same bench on 100 draws at ss and at ff (commit b6be1b0, whose benches had no nodesets for the DAC yet; runs started 2026-12-25 16:33 UTC, five at a time; doc/offset_drift_100.txt). One ss draw of the 200 (seed 53) found no operating point at 105 C and counts as a failure of that run; the same draw, rerun alone with the nodesets that commit a32d638 added to every full-circuit bench, finished, with -1.29 and +0.08 mV in normal mode at code 32 at -40 and 105 C.

| process | draws | worst cross-held offset, mV | draws beyond 3 mV | draws beyond 4 mV |
|---|---|---|---|---|
| ss | 99 | -3.91 (seed 39, 105 C with the -40 C code 38) | 9 | 0 |
| ff | 100 | +6.37 (seed 39, -40 C with the 105 C code 13) | 15 | 5 |

The ten-draw figure was optimistic. At ff the draws with the largest offsets grow with heat in proportion: seed 39 reads -9.65 mV at -40 C and -13.98 mV at 105 C in normal mode at code 32, 1.45 times, and a step that no longer grows leaves the difference. The same draw at ss moves the other way, from +3.39 to -0.13 mV. The estimate of the section above, run on these draws' normal32, puts the best single law at a step growing about 1.0 times from -40 to 105 C at ss (3.73 mV) and 1.2 to 1.3 times at ff (2.9 mV). Both DACs measured here grow their step 0.1 to 0.2 times less at ff than at ss (1.52 and 1.41 with the fixed unit, 1.12 and 0.92 with the replica), so a design of either kind gives ss or ff its best law but not both; balanced, the estimate leaves about 4.5 mV on the worst of the 200 draws. The offset row's 4 mV does not hold over temperature on 100 draws with a start-up calibration and one trim law. What would: an input pair whose current-factor mismatch is smaller (longer than 0.13 um, with the OTA's revision), or a calibration that is run again when the temperature has moved.

The same sweep gives the trim coverage at both ends (doc/offset_drift_100.txt): the smaller side of the range is 7.27 sigma of the offset before calibration at ss and -40 C, 7.98 at ss and 105 C and 7.54 at ff and -40 C, and 4.91 at ff and 105 C, where the offset before calibration spreads 5.02 mV sigma against 3.56 at -40 C. ff at 105 C is not a locked corner; it stands in the note, not in a row.

## Attempts

1. The design above (W/L 160 replica, NMOS mirrors 8 um by 8 um), the one committed: ss 3.25 mV and ff 3.45 mV at worst on ten draws, 3.91 and 6.37 mV on 100.
2. The same with the subtraction mirrors four times the area (NMOS 16 by 16 um, PMOS 32 by 8 um), to narrow the step's spread (`make offset-drift` on a copy with four runs at a time, 2026-12-25, runs started 16:14 UTC, results written 16:24 UTC): the steps at ss spread 0.51 to 0.73 mV against 0.49 to 0.73, and the worst cross-held offsets were 3.29 and 3.44 mV. The mirrors were not what spreads the step, so the larger ones were not kept.

3. A step that grows a little with heat, to give ff more of the law it wants: a fifth of the 14 mV resistor in rsil (3100 ppm/K) instead of rppd, 5.44 um of rppd and 50.5 um of rsil at 0.5 um, the same 14 mV at 27 C. It ran on copies of the run folders of the six worst draws of the sweep at ff (seeds 25, 37, 39, 62, 69, 88) and the four worst at ss (seeds 14, 39, 62, 88) with only the DAC changed (2026-12-25, about 17:45 UTC). The step grew 0.97 to 1.00 times from -40 to 105 C at ff, against 0.92, and the worst cross-held offsets on those draws fell at ff from 6.37 to 4.82 mV (seed 62, 105 C with the -40 C code) and at ss from 3.91 to 3.61 mV; three ff draws of the ten stayed beyond 4 mV (4.03, 4.64, 4.82). It was not taken into the design: it misses the row as well, on fewer draws than the rest of the work was run on, and the estimate above shows no single law that meets it.

On the first ten draws the cross-held offset was met, but the margin was thin: the input pair's own drift, 1.2 mV rms at ss and 1.5 at ff, stays whatever the trim does, and a wider sample will hold draws beyond 4 mV unless the pair itself moves less. The pair's current-factor mismatch is the lever: a longer input pair (the 2 nm length spread is 1.5% of 0.13 um) belongs to the OTA's revision, as does the CMFB replica that follows the DAC's total current (review Y3), since the OTA is drawn and both touch it.

## The derived codes against the search

doc/offset_drift.txt compares the codes derived from the first ten draws of the 100-draw sweep with the codes that the calibrate bench printed for the same seeds at ss_cold and ss_hot in the CI run of commit 4491953, which has the same circuit. They are equal at both ends on 3 of the 10 draws (seeds 1, 9 and 10). On the others the calibrate bench's code is higher, never lower: at -40 C by one on five draws and by two on seed 6, at 105 C by one on five and by two on seeds 7 and 8. The first version of the derivation, run with tcl/offset_drift.tcl of commit b6be1b0 on the same logs, matched 4 of 10 (seeds 1, 2, 4 and 9), so neither is shown equal and the row cannot rest on them. A bias of one code or so has two likely causes, neither measured here: the search keeps a bit when the comparator says high, so its threshold is the comparator's own offset and not zero, and three straight lines through codes 0, 32 and 63 cannot show the error of each bit's own weight (each bit's units are one device, matched to 1.3% a unit), which each trial of the search sees. The next form of the bench holds each bit's code alone at each end and takes the comparator's decision on each hold, as the search does. With the calibrate bench's own codes, the cross-held offsets of those ten draws, read from the same holds, are at most 3.04 mV (seed 6, -40 C with the 105 C code 30).

## Not done

- The offset_drift row is not in signoff/sika_track.toml. It is missed at ff on 100 draws, its derived codes are compared with the calibrate bench's in doc/offset_drift.txt, and its twenty runs of about 125 s would not fit the 9 000 s budget of one CI run, which is already missed. The row stands in signoff/pending with its best figure.
- The CMFB replica still does not follow the DAC's total current (Y3); the new DAC's current at ss_hot is smaller than before, which is why the cold-start common mode fell there.

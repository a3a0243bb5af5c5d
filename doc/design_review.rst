Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete
cases through it and recomputed its budgets, by hand and without
simulation. A second reading of the plan and the specification found four
more cases (S1 to S4). Each case below names the fix we took and the test or
run that covers it. Where the cover is a figure, the figure and the run that
made it are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single inverter after each bridge inverts CAL and TRIM, so the T/H
       leaves reset in normal mode at code 31, the search runs to a rail and
       the input switches stay off after READY.
     - blocks function, SFDR and offset
     - Every output of the logic passes through a buffer of two transistor
       inverters in the d_cosim wrapper.
     - calibrate prints the final code, which lies near 32 at tt without
       mismatch.
   * - R2
     - An adc_bridge with an unknown band turns each CLK rise into 0, x, 1,
       so the logic steps twice a cycle and judges every second bit on a
       stale decision.
     - blocks offset
     - One threshold at VDD/2 on every bridge, delays of 10 to 100 ps on
       the bridges and on d_cosim.
     - calibrate prints the most edges of one trim bit in one cycle,
       held to 1 by the trim_edges row.
   * - R3
     - CAL taken at CLK's rise cuts PH1C short and makes a runt on PH1D, so
       the first sample after READY is wrong by up to 0.2 V.
     - likely misses SFDR and agreement
     - The clock generator takes CAL only while PH2 is high. READY rises
       one cycle after cal falls, and records start with the sample after
       READY.
     - The ph1d_pulse and ph1c_pulse rows hold the shortest whole pulse of
       the calibrate run, hand-over included, to 0.95 of the longest, so no
       pulse is cut shorter than a track phase's. sine runs at every
       corner.
   * - R4
     - PH1 shorts the outputs 0.5 to 1 ns after STROBE, before the
       StrongARM has finished at ss_cold, so its offset acts two to three
       times larger.
     - likely misses offset
     - In calibration PH2 falls at least 2 ns after STROBE. The comparator
       integrates within 1 ns at ss_cold.
     - The offset row over 10 seeds at four corners. ``make comparator``
       prints the integration time at ss_cold.
   * - R5
     - Output stacks sized at -40 C leave triode at 105 C, and the gain at
       the swing ends falls to 24 to 34 dB.
     - blocks SFDR
     - Stacks are sized at ss_hot, for 62 dB at VCM and 56 dB at VCM
       +-0.2 V at every corner. ss_hot reaches 59.0 and 50.3 dB, short
       of that plan; SFDR there is 84.4 dBc.
     - loop prints the gain at VCM and at the swing ends. sine at every
       corner.
   * - R6
     - With 1.65 pF per side and 60 degrees of margin, settling to 0.1%
       takes 19.4 to 26 ns against 20.
     - likely misses settling
     - The hold loop is designed for 70 degrees, gm is 1.0 mS at ss_hot,
       the comparator is isolated after calibration and the load is held to
       1.5 pF.
     - step at every corner, loop's phase margins.
   * - R7
     - Bottom-plate kT/C is 2kT/(beta Cs), and with the OTA's noise factor
       near 6 the total reaches 229 to 249 uV against 250.
     - risk to noise
     - Input pair at gm/Id near 15, noise factor 4.5 or less, feedback
       switch noise counted.
     - noise prints kT/C and the OTA, CMFB, switch and DAC shares of the
       hold noise at each 105 C corner, each the part that goes when the
       group's device noise is turned off.
   * - R8
     - A 30 um2 comparator pair and a one-sided residue of up to a step fail
       one 10-seed set in 11 to 19.
     - risk to offset
     - Comparator pair of 60 um2 behind switches closed only in
       calibration, and a CAL-steered half unit in the DAC that centres the
       residue.
     - The offset row.
   * - R9
     - When PH1D rises the bottom plate still holds the previous sample, so
       the input switch sees the boost plus up to 0.4 V across gate and
       drain.
     - likely misses stress
     - The bootstrapped switch keeps every device within the supply while
       the plate slews.
     - The stress row, with the full-scale sine and with full-scale steps
       during hold (S4).
   * - R10
     - A sampling delay taken from PH1 and the switch alone leaves out the
       track network's time constant, 5 to 9 mV at the zero crossing.
     - likely misses agreement
     - One effective delay per corner, fitted from the phase of a sine
       through the source, switch, sampler and OTA input.
     - The model bench fits one delay at each corner from the phase of
       the transistor sine's held samples, and the agreement row holds
       the model to the transistors.
   * - R11
     - The whole CI run is nearer 35 to 40 minutes than 25.
     - risk to the CI time
     - Calibration is cut to one settling cycle and four held samples. The
       sine's CPU time and the CI time are measured.
     - The README records both against the plan's budget.
   * - S1
     - With CLK low during a short reset, the clock generator's latch stays
       in normal mode, edge 1 samples the input, and edge 2 keeps the MSB
       on the input's decision. The search ends near 32 whatever the
       offset.
     - blocks offset
     - The logic drops the decision read at edge 2 and reads CMP at edges
       3 to 8. cal falls at edge 8 and READY rises at edge 9.
     - calibrate holds CLK low until after reset, with the clock
       generator's latch starting in normal mode and a full-scale input
       during the search.
   * - S2
     - The CMFB network and the gates it controls meet inside sika_ota, so
       once the OTA is extracted the loop bench has nowhere to break the
       CMFB loop, and .op leaves the output common mode undefined.
     - blocks the CMFB loop row after layout
     - sika_ota has two more ports, CMFB (the network's output) and CMCTL
       (the controlled gates), joined in sika_track.
     - loop and noise break and bias the loop at those ports.
   * - S3
     - Released 0.1 us after the supply, the search runs while the OTA and
       its CMFB are still starting, and READY rises on a wrong code.
     - risk to offset in use
     - rst_n must stay low, with CLK running, for 2 us after the supply and
       IBIAS are up.
     - startup holds reset for 2 us after the ramp, runs the search and
       holds its offset to 4 mV in the startup_offset row.
   * - S4
     - The sine leaves 0.27 V between the held plate and the next input,
       but a full-scale step during hold leaves 0.40 V, so a switch that
       just passes with the sine can exceed the supply.
     - risk to stress
     - None in the plan. The bench now applies both.
     - stress takes the worst ratio over the sine and over full-scale steps
       during hold in both directions.

Not faults, and kept: the feedback polarity, the trim direction, the order
of the sampling edges at ff_cold, droop, supply current, the input switch's
Ron spread against SFDR, and the trim range against the uncalibrated
offset. The SFDR measurement leaves out bin 0, where a 4 mV residue stands
at -40 dBc.

Review of the quieter OTA
-------------------------

The change that brought the hold noise under its row (booster currents,
booster output capacitors, a 1.3 times main path, a bandwidth capacitor
across the outputs and a higher sink reference) was read by a reviewer who
had no part in it. They reran the startup, step, loop, noise and calibrate
benches on the schematic and made their own operating-point, DC-sweep and
loop-injection runs at the four corners and two crossings. The sine, droop
and stress benches were not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - The CMFB replica xmrt kept one 6.4 um finger while the top devices
       went to 7 um fingers, so at the same density its VSG was 8 mV
       higher. The held common mode 2 us after a cold start came to
       20.4 mV from VCM at ss_hot, over the 20 mV row.
     - blocks startup
     - xmrt is one 7 um finger of the top device. The reviewer's run gave
       10.5, 9.9, 8.6 and -7.1 mV at ss_hot, tt, ff_cold and ss_cold.
     - startup at every corner.
   * - O2
     - The loop bench broke the CMFB loop at CMCTL but left the CMCTL
       gates off the return node, and the hold loop without the OTA's input
       capacitance on the top plates, so the CMFB loop gain read eight
       times too high (128 MHz for 17 MHz at ss_hot).
     - risk to the loop rows
     - The bench measures both capacitances at 1 MHz and loads the return
       nodes with them before it takes the loops.
     - loop prints cin_ff and ccmctl_ff beside the margins.
   * - O3
     - The noise bench's beta, from a source in series with the OTA input,
       holds the gates at virtual ground and so leaves out the input
       capacitance, which put kT/C 3 to 4% low.
     - method, the row still held
     - The bench measures the input capacitance with the join opened and
       adds Cin/Cs to 1/beta.
     - noise prints cin_ff and beta.
   * - O4
     - The higher sink reference takes 40 mV from the NMOS cascode at the
       bottom of the swing. At ss_hot the gain at VCM +-0.2 V fell from
       50.3 to 46.7 dB and the OTA's static HD3 from -78.7 to -73.2 dBc.
       At ff, 1.08 V, 105 C with wcs passives the static HD3 reaches
       -68.2 dBc. The reference is a resistor drop, so with bcs passives
       at ss_hot the sinks sit 3 mV under VDSAT.
     - risk to SFDR
     - None yet. A lower-VDSAT cascode, or a reference that tracks the
       sinks' VDSAT, is the way to recover it.
     - sine at every corner; loop prints the gain at the swing ends.
   * - O5
     - The top devices sit below VDSAT at VCM (46 mV short at ss_hot), as
       they did before the change, and the PMOS booster's input devices by
       6 to 20 mV, which holds that booster's loop gain to 14 to 15 dB.
     - risk to gain and noise
     - None yet. More drop across xrrp, checked against the top of the
       swing.
     - loop and noise at every corner.
   * - O6
     - The NMOS boosters' local loops show 45 to 54 degrees of margin, and
       the step bench rings after slewing (5.3 mV at ff_cold, down from
       10.3 mV before the change).
     - risk to settling
     - None yet. More booster output capacitance or a series RC.
     - step at every corner.
   * - O7
     - The OTA's output wire capacitors left the schematic one commit
       before its layout key landed.
     - process only, 20 fF against 2.5 pF
     - The layout key now carries them.
     - none needed.

Checked and found sound by the same reading: the headroom at VCM of every
other main-path and booster device at both slow corners, the top of the
swing at ss_hot, start-up from zero at every corner with no booster latched,
the hold-loop margin with the input capacitance in place (75 to 79 degrees),
settling (15.1 ns at ss_hot), the CMFB refresh switches' time constant and
CMCTL's range, the trim step, and the offset after calibration at tt over
ten seeds.

Review of revision 2
--------------------

The plan's second revision (the rest of the core drawn, wider margins and a
40 MS/s rate) was read by one reviewer who had no part in it, against the
specification, the plan and the signed-off design, by reading and hand
estimates only.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The 9 000 s budget of bench runs had no defined measure and was
       closed by additions alone: five more extracted cells and the
       40 MS/s rows would reach about 15 000 s, about 125 minutes on two
       cores.
     - impossible budget
     - The measure is each run folder's last file time less its first,
       summed over one CI run. The step, stress and droop benches run
       without the logic from fixed CAL and TRIM levels, every transient
       has a step bound, and calibrate and startup are bounded at 1 ns.
     - The README's run-time table, from the CI run named there.
   * - V2
     - RATE doubling every current of the OTA also doubles its
       resistor-set levels (vrn 0.52 V, the top devices' VSD 0.36 V, the
       VCMI drop 0.56 V at ss_hot and 1.08 V), which leaves the input pair
       and both stacks without headroom.
     - broken OTA at 40 MS/s
     - Open until the OTA's revision for 40 MS/s: RATE is to double only
       the main path, the booster tails with their capacitors, the CMFB
       replica and ITRIM.
     - Open.
   * - V3
     - The 40 MS/s settling row counts from CLK's rise and PH2 rises
       2.3 ns later, so the loop has 7.7 ns. Doubling the current doubles
       gm and node capacitance together and the margin falls to about 60
       degrees with about 10.1 ns to settle.
     - likely misses settling at 40 MS/s
     - Open until the OTA's revision for 40 MS/s: about 2.2 times today's
       crossover at 70 degrees by raising the non-dominant poles, the slow
       tail removed first, beta 0.93 or more.
     - Open.
   * - V4
     - The bootstrapped switch's 13.5 kohm upper rail resistor carries
       about 5 uA of switching current at 20 MHz, so at 40 MHz vh falls
       about 70 mV more and ron_spread reaches about 15 ohm against 10.
     - likely misses ron_spread
     - The inner rails' resistors are about a quarter of their old value,
       so vh moves little with the EN rate, and the block bench runs EN at
       20 and 40 MHz.
     - The ron_spread row of signoff/sika_bootswitch.toml at both rates
       and every corner on the extracted cell, and the stress row of
       signoff/sika_track.toml, in the CI run named in the README.

Findings of the drawing work
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The step bench judged settling against the value at the end of a
       200 ns hold, which drifts by 0.34 mV at ss_cold. The leak PMOS of the
       OTA's CMFB DC path conduct far more when an output sits at full
       scale above CMFB and move the held common mode, which the OTA turns
       into a differential drift of about 1 mV/us.
     - method, and a circuit fault left for the OTA's revision
     - Settling is judged against the drift's line through 40 to 100 ns of
       the hold, and the drift is printed beside it. The circuit fault
       stands in signoff/pending.
     - step at every corner (settle_ns, settle_end_ns, drift_mv_per_us).
   * - W2
     - The larger trim DAC takes about 11 uA more from each folding node,
       which the CMFB replica does not follow, so the held common mode 2 us
       after a cold start moved from 10.3 to 18.7 mV at ss_hot against the
       20 mV row.
     - risk to startup
     - None yet. The replica's current is to be recentred with the OTA's
       revision.
     - startup at every corner.
   * - W3
     - The booster fault (inputs swapped) raised the noise to only
       242 uV at ff_cold, under the 250 uV row that was to catch it.
     - planted fault not caught
     - The fault names the gain row of the typical sine (X1).
     - signoff/sika_track.toml's faults.

Fourth review, measured
-----------------------

Findings from the design with three cells extracted, measured on a clean
clone of commit 233ef61 and on copies of its run folders.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - With the booster fault the loop bench finds no operating point at
       ss_cold, and signoff counts a run that gives no value as no catch,
       so the hold-loop margin row could not catch the fault.
     - sign-off of sika_track open
     - The fault names function_typical, one sine at tt, whose faulted copy
       reads a gain of 0.954 against 0.98 to 1.02.
     - The faults check of signoff/sika_track.toml in the CI run named in
       the README.
   * - X2
     - The step's error rings at the hold loop's crossover, the same for a
       10 mV step as for 0.4 V, so the ring is linear while the loop bench
       reads 73 to 77 degrees. settle_ns is set by the ring's second or
       third extreme, and the later extremes decay slowly, as a second,
       poorly damped loop would (the NMOS boosters' local loops, O6).
     - settling margin, and the 40 MS/s budget
     - Open until the OTA's revision for 40 MS/s.
     - Open.
   * - X3
     - The bench-run measure gave 7 458 s on an idle machine and 8 170 to
       9 749 s on busier ones for the same netlists.
     - a budget judged on one run can flip
     - Figures are compared within one run, and the run is named.
     - The README's run-time table.
   * - X4
     - The rows judge the stage with IBIAS at exactly 20 uA and CLK at 50%
       duty, while a link chip's reference current and clock tree give
       neither exactly.
     - untested operating range
     - Open until the OTA's revision, which is to keep its margins with
       IBIAS 20% off either way and CLK high for 40 to 60% of the period.
     - Open.
   * - X5
     - The trim step was a fixed current while the input pair's gm falls
       with heat, so the step grew from 0.62 to 0.95 mV between ss_cold and
       ss_hot, and the code found at -40 C held at 105 C read -4.18 mV on
       seed 2 at ss.
     - offset row at risk after a temperature change
     - The trim DAC's unit follows the input pair's gm through a replica
       pair (doc/notes/offset-over-temperature.md). On the ten draws at ss
       and at ff the worst cross-held offset fell from 4.56 to 3.45 mV,
       but on 100 draws it reaches 6.37 mV at ff, so the fix is partial and
       the row is open.
     - doc/offset_drift.txt and doc/offset_drift_100.txt from
       `make offset-drift` and `make offset-drift-sweep`; the offset_drift
       row itself stands in signoff/pending.
   * - X6
     - The step bench never ran at the crossings.
     - margin overstated
     - The step joins `make crossings`. Its worst crossing is named beside
       the settling row in the README.
     - doc/crossings.md.
   * - X7
     - The datasheet's offset before calibration is the hold of edge 2 in
       calibration mode, which carries the half step that CAL adds and the
       calibration short.
     - a datasheet figure off by about half a step
     - The datasheet says how the column is read, with the normal-mode
       figure at code 32 from the drift bench beside it.
     - The datasheet's section on offset and trim.

Review of the calibration over temperature
------------------------------------------

Findings on the plan for a calibration that holds from -40 to 105 C, read
before the work and checked by the runs of the drift bench.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The offset does not follow one law: over the ten draws at ss it moves
       1.2 mV rms between -40 and 105 C, in both directions, so a trim that
       follows gm alone would leave about 2 mV on the worst draws.
     - aim missed, row at risk
     - Measured and split by source first. Alone, the input pair's
       mismatch moves the offset 1.28 mV rms against the whole draw's 1.19,
       the folding sinks' 0.26, and the PH1 switches' and the passives'
       almost nothing. A step that follows gm cancels the pair's
       threshold part and not its current-factor part, so the worst left
       is about 2.5 mV by estimate and 3.45 mV measured on twenty draws.
       On 100 draws a step following gm leaves 6.37 mV at ff, where the
       largest offsets grow with heat, and the best single law about
       4.5 mV by estimate: neither the 2 mV aim nor the 4 mV row holds with
       one trim law and a start-up calibration.
     - doc/notes/offset-over-temperature.md and doc/offset_split.txt.
   * - Y2
     - The row needs the code from each end, which the calibrate bench would
       find only in two searches a draw, and no locked corner runs ff at
       105 C.
     - run time, and a corner that does not exist
     - benches/drift.sp holds codes 32, 0 and 63 at both temperatures in one
       run and tcl/offset_drift.tcl derives the codes. The derived codes are
       compared with the calibrate bench's in doc/offset_drift.txt: against
       the CI run named in the README they are equal on 3 of the ten draws
       at ss, and the search's code is one or two higher on the others, so
       the row is not built; a bench that holds each bit's code and takes
       the comparator's decision is the next step.
     - doc/offset_drift.txt; the row stands in signoff/pending.
   * - Y3
     - The CMFB replica is a fixed share of IBIAS and ignores the DAC's
       current, which now changes with temperature.
     - cold-start common mode at risk
     - Open until the OTA's revision, since the OTA is drawn. With the new
       DAC the current at ss_hot is smaller and the cold-start common mode
       there fell from 18.68 to 12.69 mV.
     - startup at every corner, in the CI run named in the README.
   * - Y4
     - A doubled reference would double a charge trim's step at 40 MS/s.
     - offset at 40 MS/s
     - Open until the OTA's revision for RATE. The trim is a current trim
       that follows gm, so RATE is to double its replica's currents with
       the main path.
     - Open.

# Crossing corners

sika-track is signed off at four locked corners: tt, ss_hot (ss, 1.08 V, 105 C, wcs passives), ss_cold (ss, 1.08 V, -40 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs). They tie slow transistors to low supply and slow passives, and fast transistors to high supply, cold and fast passives. The specification's supply and temperature ranges and the kit's passive corners also allow the four crossings below, which those corners leave out. Every block bench and two full-circuit benches, calibrate and step, were run once at each of them, outside CI.

## Corners

| crossing | MOS | supply | temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | typ |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

- ff_hot_low is fast and hot at low supply, where leakage is highest and fast devices have the least headroom. It keeps typical passives rather than the fast corner's own bcs, so that what it shows comes from transistors, supply and temperature alone. The passive extremes are taken up by the last two crossings.
- ss_cold_high keeps ss_cold's transistors, temperature and passives and raises the supply to 1.32 V, so the slow devices see the highest boosted gates and the widest swing of every logic edge.
- ss_hot_bcs runs at 1.08 V and 105 C, where the slow transistors have the least gm and headroom (ss_hot is already the worst locked corner for gain, settling and comparator integration). The bcs rppd (234 instead of 260 ohm/sq) then lowers every level that a resistor sets, among them the OTA's booster references and the comparator's preamplifier load, and the bcs MIM (10% low) gives the bootstrap capacitor less charge against its parasitics.
- ff_cold_wcs runs at 1.32 V and -40 C. The highest supply with the largest bootstrap capacitor gives the highest boosted gate, and the fastest edges test the clock generator's shortest gaps.

The corners are read from the project's copy of the locked limits, and the crossings are defined in tcl/block.tcl, so `make block CELL=sika_comparator CORNER=ss_hot_bcs` runs any of them.

## Benches

sika_bootswitch, sika_clockgen, sika_comparator, sika_ota and sika_sampler each run their own block bench. sika_trimdac has none, and the calibrate bench covers it. At 0.78 us it is the shortest full-circuit bench (step runs 0.9 us, stress 1.0 us and the sine 3.8 us), and the only short one that moves the trim code. Its search sets every DAC bit in turn, and every hold passes through the sampler's calibration short, top-plate switches and output short. `tclsh tcl/block.tcl calibrate CORNER` builds the deck as `signoff sim` does, with the drawn cells' extracted netlists, the other cells' schematics and the logic through d_cosim, and runs the bench's post script.

The runner adds one `wrdata` of OUTP and OUTN to its copy of the calibrate deck. The held OUTP-OUTN of the six search holds (clock edges 2 to 7) is fitted against their trial codes, which gives the output-referred trim step and the largest distance of a hold from the line. The trim range is taken as 32 steps to either side of code 32.

The step bench holds the settling row. It runs as signoff runs it, from fixed CAL and trim sources with no logic, and `tclsh tcl/block.tcl step CORNER` reads settle_ns and the drift of the long hold from its post script.

Every run is without mismatch, and the offset row's ten seeds were not run at the crossings. In the full-circuit benches (calibrate and step) the drawn cells (sika_ota, sika_sampler, sika_bootswitch) run from their extracted netlists, as signoff runs them, and the other cells from their schematics. The block benches run every cell from its schematic, so the sampler's top-plate load at the crossings leaves out the drawn wiring that its own sign-off measures.

## Limits held

| block or bench | figure | limit |
|---|---|---|
| sika_bootswitch | Ron at 0.34, 0.54 and 0.74 V | at most 60 ohm, spread at most 10 ohm (sika-track architecture, Budgets) |
| | device stress over steps and sine, over the supply | at most 1.0 (stress row) |
| | SFDR of the pair, differential | at least 72 dB (switch share of the SFDR budget) |
| sika_clockgen | every edge delay, hold, PH1D and PH1C pulse count | the limit column of the sika_clockgen block note, Results |
| sika_comparator | right decisions at 1 mV | 4 of 4 |
| | integration at 1 mV | at most 1 ns (sika-track architecture, Budgets) |
| sika_ota | hold-loop and CMFB-loop phase margin | at least 50 deg (stability rows) |
| | DC gain at VCM | at least 62 dB (sika-track architecture, Budgets) |
| step | settle_ns | at most 20 ns (settling row) |
| calibrate | offset after calibration | within 4 mV (offset row) |
| | READY | within 32 cycles (ready row) |
| | trim-bit edges a cycle, shortest PH1D and PH1C pulse share | at most 1, at least 0.95 (project rows) |
| | trim step and range | step at most 1.0 mV, range at least 19 mV each way (sika-track architecture, Budgets) |

## Results

The figures come from one run, `make crossings` on 2026-12-25 (started 17:31 UTC, 8 min with three runs at a time), on a clean clone of commit a32d638 whose working tree differed only in doc/trim_coverage.txt. Every one of the 28 runs finished, and build/crossings/results.txt holds all their figures. The block benches and their cells are the same as in the run of 2026-12-24 except sika_bootswitch, which has changed since, and sika_sampler, which has a bench now; the sika_clockgen, sika_comparator and sika_ota figures came out as they did then.

| block or bench | crossing | figures that matter | met |
|---|---|---|---|
| sika_bootswitch | ff_hot_low | Ron 25.3, 26.7, 28.3 ohm, spread 3.0 ohm, stress 0.959, SFDR 129 dB | yes |
| sika_bootswitch | ss_cold_high | Ron 16.3, 17.3, 18.5 ohm, spread 2.2 ohm, stress 0.971, SFDR 127 dB | yes |
| sika_bootswitch | ss_hot_bcs | Ron 30.7, 33.0, 35.8 ohm, spread 5.1 ohm, stress 0.965, SFDR 122 dB | yes |
| sika_bootswitch | ff_cold_wcs | Ron 15.0, 15.7, 16.5 ohm, spread 1.6 ohm, stress 0.961, SFDR 139 dB | yes |
| sika_clockgen | ff_hot_low | PH1D fall after PH1 0.72 ns, PH2 fall after CLK 0.55 ns, hold 23.41 ns, pulses 4 and 7 | yes |
| sika_clockgen | ss_cold_high | PH1D fall after PH1 0.62 ns, PH2 fall after STROBE 3.59 ns, hold 23.59 ns, pulses 4 and 7 | yes |
| sika_clockgen | ss_hot_bcs | PH1D fall after PH1 1.06 ns, PH2 fall after CLK 0.81 ns, PH1 group rise after PH2 0.71 ns, hold 22.61 ns, pulses 4 and 7 | yes |
| sika_clockgen | ff_cold_wcs | PH2 fall after CLK 0.36 ns, PH1B fall after PH2 0.28 ns, PH2 rise after PH1D 0.31 ns, PH2 fall after STROBE 2.79 ns, pulses 4 and 7 | yes |
| sika_comparator | ff_hot_low | 4 right, integration 0.76 ns, 488 nA in normal mode | yes |
| sika_comparator | ss_cold_high | 4 right, integration 0.42 ns | yes |
| sika_comparator | ss_hot_bcs | 4 right, integration 0.90 ns, decision 1.19 ns | yes |
| sika_comparator | ff_cold_wcs | 4 right, integration 0.35 ns | yes |
| sika_ota | ff_hot_low | gain 61.4 dB, margins 77.3 and 89.5 deg | no, gain |
| sika_ota | ss_cold_high | gain 69.4 dB, margins 78.9 and 91.3 deg | yes |
| sika_ota | ss_hot_bcs | gain 58.7 dB, margins 74.8 and 89.1 deg, sink VDS 0.208 V, top VSD 0.129 V | no, gain |
| sika_ota | ff_cold_wcs | gain 69.8 dB, margins 78.8 and 112.4 deg | yes |
| sika_sampler | all four | top-plate load 15.5 to 15.7 fF a side on the schematic, the sides equal | yes |
| step | ff_hot_low | settle_ns 14.06 ns, drift of the long hold 0.24 mV/us | yes |
| step | ss_cold_high | settle_ns 11.43 ns, drift 0.02 mV/us | yes |
| step | ss_hot_bcs | settle_ns 18.94 ns, drift 0.12 mV/us | yes |
| step | ff_cold_wcs | settle_ns 13.97 ns, drift 0.01 mV/us | yes |
| calibrate | ff_hot_low | offset -0.57 mV, READY 9, edges 1, pulse share 1.0000, step 0.759 mV, range 24.3 mV | yes |
| calibrate | ss_cold_high | offset 0.18 mV, READY 9, edges 1, pulse share 1.0000, step 0.733 mV, range 23.5 mV | yes |
| calibrate | ss_hot_bcs | offset -0.42 mV, READY 9, edges 1, pulse share 0.9999, step 0.563 mV, range 18.0 mV | no, range |
| calibrate | ff_cold_wcs | offset 0.26 mV, READY 9, edges 1, pulse share 1.0000, step 1.011 mV, range 32.4 mV | no, step |

The step settles latest at ss_hot_bcs, 18.94 ns against the 20 ns row and later than every locked corner, and the README names this crossing beside the settling row. The same runner on a clean clone of commit 28ef55a, whose DAC unit was a fixed share of IBIAS, gave 19.46 ns at ss_hot_bcs and 14.49 ns at ff_hot_low (2026-12-25, started 15:37 UTC). The bootswitch's hold droop was 0.0375 mV/us at most. The clock generator came closest to a limit at ff_cold_wcs, where PH2 fell 0.36 ns after CLK (at least 0.3) and PH1B 0.28 ns after PH2 (at least 0.2), as at ff_cold in its block note. The calibrate supply current was 1.16 to 1.30 mA, against a row that holds at typical only.

## Misses

The OTA's gain budget is missed at a locked corner too, so its misses are not new at the crossings, although ss_hot_bcs gives the lowest gain. The reference runs are `tclsh tcl/block.tcl sika_ota CORNER` on 2026-12-24, on the OTA unchanged since commit 9d7eaab.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA DC gain at VCM, dB | 65.2 | 60.9 | 64.8 | 69.0 |

- The OTA's gain at VCM falls to 58.7 dB at ss_hot_bcs, 2.2 dB under ss_hot. The booster references are rppd drops, so with bcs resistors the folding sinks' VDS falls from 0.251 to 0.208 V and the top devices' VSD from 0.155 to 0.129 V (the same bench at ss_hot). The sinks were sized about 50 mV above VDSAT at ss_hot, so bcs leaves them at the edge of saturation and the output resistance that the boosters multiply drops.
- At ff_hot_low the gain is 61.4 dB, 7.6 dB under ff_cold. Low supply and heat both cost gain. Between ss_cold and ss_cold_high the supply alone is worth 4.6 dB, and between ss_cold and ss_hot the temperature alone is worth 3.8 dB.
- The trim budget holds the step to 1.0 mV at ss_hot and the range to 19 mV each way at ff_cold, and the crossings are judged against both. The DAC's unit now follows the input pair's gm, so the step hardly moves with temperature and follows the process and the resistors instead: it is largest at ff_cold_wcs (1.011 mV, where the wcs rppd that sets the replica's 14 mV adds to the fast corner) and smallest at ss_hot_bcs (0.563 mV, range 18.0 mV). With the fixed unit the same crossings gave 1.047 mV at ff_hot_low and 20.3 mV of range at ss_cold_high (run on 28ef55a above). The offset before calibration spreads least at the slow corners (2.6 mV sigma at ss against 3.6 at ff_cold, doc/offset_drift_100.txt), so 18.0 mV is still about 7 sigma there.

## Further runs at the 105 C crossings

Three more full-circuit benches were run by the same runner at ff_hot_low and ss_hot_bcs, as `tclsh tcl/block.tcl BENCH CORNER` on 2026-12-24, on the circuits and benches of commit 3827d6f. They check rows that 105 C and the bcs capacitors bear on. The ss_hot column is the same bench at the locked corner, and the noise is an estimate from .noise plus kT/C, on the schematic OTA.

| figure | limit | ss_hot | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| output noise, uV rms (noise) | at most 250 | 192.0 | 200.8 | 224.2 |
| droop, mV/us (droop) | at most 2 | 1.50 | 0.26 | 0.70 |
| loop gain at VCM, dB (loop) | at least 62 | 60.3 | 59.6 | 58.1 |
| loop gain at VCM +-0.2 V, dB (loop) | at least 56 | 46.7 | 46.5 | 50.9 |
| hold-loop phase margin, deg (loop) | at least 50 | 77.0 | 75.7 | 73.4 |

The noise row holds at ss_hot_bcs with 26 uV to spare. The smaller sampling capacitors raise kT/C from 99 to 110 uV, and the hold noise rises from 164 to 195 uV. The gain at the swing ends misses its budget at ss_hot already. ff_hot_low is 0.2 dB below that figure, and ss_hot_bcs 4.2 dB above it.

Droop is highest at the locked ss_hot (1.50 mV/us), and ss_hot_bcs, whose MIM capacitors are about 18% smaller than the wcs ones of ss_hot, shows under half of it. A leakage droop would move the other way, so the drift over the held microsecond is more likely a slow settling tail of the OTA than charge lost from the sampling capacitors.

# sika_clockgen

The clock generator turns CLK into the track phases (PH1, PH1D, PH1C) and the hold phase (PH2) with non-overlap enforced by feedback from the output pins. A track enable is formed by a NAND of inverted CLK and inverted PH2, so PH1 falls as soon as CLK rises and rises only after PH2 has fallen. PH1D and PH1C rise with PH1 and fall after a two-inverter delay taken from the PH1 pin, and the latched mode steers this delayed track phase to PH1D (normal) or PH1C (calibration). PH2 comes from a three-input NAND of inverted PH1D, inverted PH1C and the inverted end-of-hold request, so it rises only after the input switch drive has fallen.

In normal mode the end-of-hold request is a delayed copy of inverted CLK. In calibration STROBE is CLK low gated by the mode, and the request waits for a starved two-stage delay (long-gate devices loading 28 fF cap_cmim) after STROBE rises. STROBE falls again when CLK rises.

CAL is caught by a transmission-gate latch that is transparent while PH2 is high and held by a clocked keeper otherwise. Every edge that the mode steers is already low while PH2 is high, so a mode change cannot cut or create a pulse. PH1B and PH2B are driven one stage earlier than PH1 and PH2, with slower drivers that bring the complementary edges to within 50 ps.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 20 MHz, high is hold |
| CAL | in | calibration request, sampled while PH2 is high |
| PH1 | out | top-plate switches, falling edge is the sampling instant |
| PH1B | out | complement of PH1 |
| PH1D | out | input switch in normal mode, low in calibration |
| PH1C | out | calibration track phase, low in normal mode |
| PH2 | out | hold phase |
| PH2B | out | complement of PH2 |
| STROBE | out | comparator strobe, calibration only |
| VDD, VSS | supply | |

The subcircuit parameter ph1d_wn (pull-down width in um, default 0.8) sets the PH1D and PH1C fall time. On the block bench's load at tt it gives 0.84 ns at 0.3, 0.31 ns at 0.8 and 0.19 ns at 1.3. In sika_track at tt, where PH1D falls from 90% to 10% of VDD into the input switches, 0.8 gives 0.20 ns and 0.15 gives 0.67 ns (doc/ph1d_sweep.txt).

## Results

The figures below come from the schematic, from runs of the block bench (benches/block/sika_clockgen.sp) at each corner, as `make block CELL=sika_clockgen CORNER=...` runs it, made while the block was designed on 2026-12-24. They are not rerun in CI.

The block bench (benches/block/sika_clockgen.sp) runs four calibration cycles, four normal cycles and four more calibration cycles with the estimated loads. Delays are taken at VDD/2 over every cycle of the run, and the worst value against each limit is listed.

| Quantity | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PH1 fall after CLK rise (ns) | max 1.0 | 0.37 | 0.57 | 0.57 | 0.26 |
| PH1D/PH1C fall after PH1 fall (ns) | 0.3 to 1.5 | 0.66 | 1.06 | 0.96 | 0.44 |
| PH2 rise after PH1D/PH1C fall (ns) | 0.2 to 1.0 | 0.46 to 0.47 | 0.74 to 0.75 | 0.72 to 0.73 | 0.31 |
| STROBE rise after CLK fall (ns) | max 0.8 | 0.24 | 0.36 | 0.36 | 0.17 |
| PH2 fall after CLK fall, normal (ns) | 0.3 to 1.0 | 0.52 | 0.81 | 0.77 | 0.36 |
| PH2 fall after STROBE rise (ns) | min 2.0 | 4.04 | 7.13 | 5.50 | 2.42 |
| PH1, PH1B, PH1D, PH1C rise after PH2 fall (ns) | 0.2 to 1.0 | 0.42 to 0.54 | 0.67 to 0.85 | 0.66 to 0.82 | 0.28 to 0.35 |
| Hold, PH2 rise to CLK fall (ns) | min 22 | 23.50 | 22.61 | 22.74 | 23.99 |
| PH1D fall time, 20 to 80 % (ns) | about 0.3 | 0.31 | 0.50 | 0.47 | 0.21 |
| Shortest PH1D / PH1C pulse (ns) | no runts | 24.97 / 21.21 | 24.97 / 18.30 | 24.92 / 19.85 | 24.98 / 22.75 |
| Complement skew, PH1B / PH2B (ps) | | 11 / 22 | 24 / 46 | 26 / 46 | 11 / 16 |
| Supply current (uA) | share of 300 | 24.8 | 22.2 | 22.1 | 27.5 |

PH1D and PH1C each showed exactly the expected pulse count (4 and 7) at every corner, and the idle phase stayed below 2 mV during the other mode. PH2B falls at least 0.32 ns after the input switch drive falls.

## Integration

- Start every transient with CLK high. The operating point then sits in hold with the mode latch transparent, so the mode equals CAL. With CLK low at time zero the latch state comes from the operating point and can be metastable.
- The slow end of the PH1D fall sweep costs timing at ss_hot. With ph1d_wn = 0.32 (0.79 ns fall at tt, 1.31 ns at ss_hot) PH1D falls 1.65 ns after PH1 and hold shrinks to 21.8 ns, both outside their limits. The fast end (ph1d_wn = 1.2) keeps every limit at tt and ff_cold.
- In calibration the track phase is shortened by the strobe delay (about 18 ns of PH1C at ss_hot).

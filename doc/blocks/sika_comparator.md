# sika_comparator

The comparator is a static preamplifier followed by a StrongARM latch and an NOR-gate SR latch. It is used only in calibration. EN closes the long-gate transmission gates that connect INP and INN to the preamplifier and turns on the preamplifier bias, and when EN is low the preamplifier gates are clamped to VSS and no bias current flows.

The preamplifier is a 192 um by 2 um NMOS pair in weak inversion with 13 kohm rppd loads. Its tail is mirrored from a reference of (VDD - VGS) / 80 kohm, and because the loads are cut from the same rppd the output common mode stays near 0.68 V at every corner. The gain is about 9.5, so the StrongARM and latch mismatch is divided by it and the preamplifier pair sets most of the offset. The StrongARM evaluates while CLK is high and resets x, y and the pair's drains while CLK is low. Minimum inverters buffer x and y into the SR latch, which holds OUT through the reset until the next decision.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | track-and-hold outputs, connected only while EN is high |
| CLK | in | STROBE, high evaluates, low resets |
| EN | in | calibration enable, full swing |
| OUT | out | 1 when INP is above INN, held until the next decision |
| VDD, VSS | supply | |

## Results

The figures below come from the schematic, from runs of the block bench (benches/block/sika_comparator.sp) at each corner, as `make block CELL=sika_comparator CORNER=...` runs it, made while the block was designed on 2026-12-24. They are not rerun in CI.

The block bench (benches/block/sika_comparator.sp) applies a differential input through 100 ohm and 1.5 pF per side during each hold and shorts it 2 ns after STROBE rises. Integration ends when x and y are half a supply apart, and both times are taken from STROBE at VDD/2. The 0.3 mV column comes from the same bench with vin set to 0.3 mV, and every decision at both levels was right at every corner.

| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Integration, 1 mV (ns) | 0.55 | 0.90 | 0.64 | 0.35 |
| Decision, OUT rising / falling, 1 mV (ns) | 0.71 / 0.41 | 1.18 / 0.69 | 0.81 / 0.71 | 0.46 / 0.26 |
| Integration, 0.3 mV (ns) | 0.66 | 1.09 | 0.80 | 0.42 |
| Decision, OUT rising / falling, 0.3 mV (ns) | 0.85 / 0.42 | 1.40 / 0.73 | 0.98 / 0.85 | 0.54 / 0.27 |
| Supply current in calibration (uA) | 88 | 66 | 61 | 117 |
| Supply current in normal mode, 1.7 us after EN falls (nA) | 10 | 48 | 3.6 | 6.3 |
| Off-state load on each input (fF) | 22.7 | 23.6 | 23.2 | 21.9 |

The input-referred offset sigma at tt over seeds 1 to 20 is given in sika_comparator-offset.md. A 10 mV step settles to 0.1 mV at the preamplifier gates in 10.6 ns at ss_cold.

## Integration

- While EN is high each input carries about 1.7 pF (the preamplifier pair including its Miller capacitance) on top of the track-and-hold's own load.
- When EN rises, the clamped preamplifier gates are charged from the track-and-hold outputs through the switches, which draws a common-mode dip on OUTP and OUTN. The first decision should come at least one hold later.
- STROBE must stay low in normal mode. A strobe with EN low evaluates the preamplifier outputs at VDD and costs dynamic current.
- OUT starts in an unknown state until the first strobe.

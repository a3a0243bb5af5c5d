# sika_bootswitch: design

The cell is a bootstrapped NMOS switch (MS, 42 um by 0.13 um) whose gate is lifted to VIN plus about 0.9 vh while EN is high. Its transistors run from two inner rails made by a resistor bleeder of about 6 uA: vh sits about 0.08 V under VDD and vl about 0.08 V over ground. No transistor touches VDD, and only the two input-stage NMOS sources sit on vl, so every device keeps roughly 70 mV of margin against the overshoots that plain CMOS stages produce.

In hold the boost capacitor CB (1.09 pF) is charged to vh by MP1, its bottom plate is held at ground by MN1 and the switch gate is held at ground by MNC and MNE. At turn-on MNC first lifts the gate, MPT then shares the boost charge onto it, and MNIN finally lifts the bottom plate to VIN through RIN (3 kohm). RIN makes the gate rise over a few hundred picoseconds, so a plate that still holds the previous sample catches up before the gate reaches its final level. At turn-off the bottom plate is reset first, and the gate is discharged three stages later, once the top plate has fallen to about the boost voltage.

| port | direction | use |
|---|---|---|
| VIN | inout | low-impedance side, feeds the bottom plate of CB |
| VOUT | inout | high-impedance side (sampling capacitor bottom plate) |
| EN | input | switch is on while EN is high |
| VDD | supply | 1.08 to 1.32 V, feeds only the bleeder |
| VSS | supply | ground |

The internal nodes are vh, vl, rst, reset_tail, enb, en_early, enb_late, enbuf, bt, bb, g, x and bi. A stress check of the cell must record all of them.

## Results

The figures below come from the schematic, from runs of the block bench (benches/block/sika_bootswitch.sp) at each corner, as `make block CELL=sika_bootswitch CORNER=...` runs it, made while the block was designed on 2026-12-24. They are not rerun in CI.

Block bench at the sign-off corners (50 ohm source, 1 pF load to 0.35 V, EN at 20 MHz with 23 ns on time and a 300 ps fall). Ron is measured with a 200 uA step at the level given. Stress is the largest |Vgs|, |Vgd| or |Vds| of any transistor divided by the supply, over full-scale steps arriving in hold (both directions) and over a 9.0625 MHz full-scale sine.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron at 0.34 V (ohm) | 21.1 | 29.8 | 32.3 | 15.9 |
| Ron at 0.54 V (ohm) | 23.0 | 34.5 | 36.0 | 16.9 |
| Ron at 0.74 V (ohm) | 24.8 | 39.0 | 39.6 | 18.0 |
| Ron spread (ohm) | 3.7 | 9.2 | 7.3 | 2.1 |
| stress, steps | 0.976 | 0.989 | 0.978 | 0.960 |
| stress, sine | 0.977 | 0.988 | 0.979 | 0.962 |
| turn-off delay (ns) | 0.33 | 0.54 | 0.50 | 0.23 |
| VDD current per switch (uA) | 11.6 | 9.8 | 9.7 | 13.8 |
| SFDR, differential (dB) | 127 | 115 | 119 | 141 |
| SFDR, single-ended (dB) | 88 | 79 | 81 | 94 |

The turn-off delay runs from EN at half supply to the gate below the lowest signal level (VDD/2 - 0.2 V). With an 800 ps EN fall at ss_cold the delay grows to 0.71 ns and the stress to 0.992. Hold droop and feedthrough of an input step in hold were below the bench resolution (0.02 mV/us and 0.1 uV) at every corner. The differential SFDR is that of a mismatch-free pair.

## Open points

- The Ron spread at ss_cold is 9.2 ohm against a limit of 10 ohm. A wider switch or a larger CB lowers the boost ratio, so more spread margin costs stress margin.
- About half of the VDD current is the bleeder (6 uA at 1.2 V).
- At turn-on VIN supplies the bottom-plate charge (about 0.2 pF times VIN). For the feedback switches this is a step load on the OTA output at the start of hold.

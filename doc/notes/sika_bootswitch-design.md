# sika_bootswitch: design

The cell is a bootstrapped NMOS switch (MS, 36 um by 0.13 um) whose gate is lifted to VIN plus about 0.93 VDD while EN is high. In hold the boost capacitor CB (0.86 pF) is charged to VDD by MP1, the bottom plate is held at ground by MN1 and the gate is held at ground by MNC. At turn-on MNC first lifts the gate to about VDD minus a threshold, MPT then shares the boost charge onto it, and MNIN finally lifts the bottom plate to VIN through RIN (3 kohm). RIN makes the gate rise over a few hundred picoseconds, so a plate that still holds the previous sample catches up before the gate reaches its final level. At turn-off the bottom plate is reset first and the gate is discharged only after an RC delay, so no device sees the boosted level across it.

| port | direction | use |
|---|---|---|
| VIN | inout | low-impedance side, feeds the bottom plate of CB |
| VOUT | inout | high-impedance side (sampling capacitor bottom plate) |
| EN | input | switch is on while EN is high |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Results

Block bench at the sign-off corners (50 ohm source, 1 pF load to 0.35 V, EN at 20 MHz with 23 ns on time). Ron is measured with a 200 uA step at the level given. Stress is the largest |Vgs|, |Vgd| or |Vds| of any device divided by the supply, over full-scale steps arriving in hold and over a 9.0625 MHz full-scale sine.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron at 0.34 V (ohm) | 20.3 | 25.4 | 29.6 | 16.0 |
| Ron at 0.54 V (ohm) | 21.4 | 27.6 | 31.4 | 16.7 |
| Ron at 0.74 V (ohm) | 22.6 | 30.2 | 33.6 | 17.6 |
| Ron spread (ohm) | 2.3 | 4.8 | 4.0 | 1.5 |
| stress, steps | 1.039 | 1.064 | 1.039 | 1.036 |
| stress, sine | 1.039 | 1.064 | 1.039 | 1.037 |
| turn-off delay (ns) | 0.77 | 1.16 | 1.11 | 0.55 |
| VDD current per switch (uA) | 6.4 | 5.6 | 5.7 | 7.0 |
| SFDR, differential (dB) | 149 | 123 | 127 | 139 |
| SFDR, single-ended (dB) | 92 | 84 | 86 | 97 |

The turn-off delay runs from EN at half supply to the gate below the lowest signal level (VDD/2 - 0.2 V). Hold droop and feedthrough of an input step in hold were below the bench resolution (0.02 mV/us and 0.1 uV) at every corner. The differential SFDR is that of a mismatch-free pair and only shows that the switch adds no odd-order distortion of note.

## Open points

- The stress figure exceeds 1.0 by 4 to 6 percent. The boosted levels stay within 0.95 VDD; the excess comes from capacitive overshoots of 40 to 70 mV lasting a few tens of picoseconds on the MPT gate node (x) and on the enable inverters.
- The gate is fully off only 0.55 to 1.16 ns after EN falls, so the clock generator must leave at least 1.2 ns between PH1D falling and PH2 rising, and the same after PH2 falls.
- At turn-on VIN supplies the bottom-plate charge (about 0.2 pF times VIN, roughly 0.12 pC). For the feedback switches this is a step load on the OTA output at the start of hold.

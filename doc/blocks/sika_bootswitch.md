# sika_bootswitch: design

The cell is a bootstrapped NMOS switch (MS, 42 um by 0.13 um) whose gate is lifted to VIN plus about 0.92 vh while EN is high. Its transistors run from two inner rails made by a resistor bleeder of about 33 uA at 1.2 V (3.2 kohm, 30 kohm, 3.2 kohm): vh sits about 0.1 V under VDD and vl about 0.1 V over ground. No transistor touches VDD, and only the two input-stage NMOS sources sit on vl, so every device keeps a margin against the overshoots that plain CMOS stages produce.

The boost recharge is drawn from vh, about 5 uA at 20 MHz and 10 uA at 40 MHz. The bleeder is large against it, so vh moves by only about 15 mV between the two rates, and the Ron spread holds at both.

In hold the boost capacitor CB (1.35 pF) is charged to vh by MP1, its bottom plate is held at ground by MN1 and the switch gate is held at ground by MNC and MNE. At turn-on MNC first lifts the gate, MPT then shares the boost charge onto it, and MNIN finally lifts the bottom plate to VIN through RIN (3 kohm). RIN makes the gate rise over a few hundred picoseconds, so a plate that still holds the previous sample catches up before the gate reaches its final level. At turn-off the bottom plate is reset first, and the gate is discharged three stages later, once the top plate has fallen to about the boost voltage.

| port | direction | use |
|---|---|---|
| VIN | inout | low-impedance side, feeds the bottom plate of CB |
| VOUT | inout | high-impedance side (sampling capacitor bottom plate) |
| EN | input | switch is on while EN is high |
| VDD | supply | 1.08 to 1.32 V, feeds only the bleeder |
| VSS | supply | ground |

The internal nodes are vh, vl, rst, reset_tail, enb, en_early, enb_late, enbuf, bt, bb, g, x and bi. A stress check of the cell must record all of them.

## Layout

The cell is drawn by a Magic script from the kit's device generators (layout/sika_bootswitch.tcl) and is 82.2 um by 65.2 um (5358 um2).

- Every transistor and resistor hangs from the top edge of one device row and is wired upwards in Metal2 into a channel of Metal3 tracks, one a net. CB and the rail capacitors XCH and XCL lie above the channel, the small capacitors XCBB, XCX and XCA below the row, and each plate drops onto its track in Metal4.
- MS, the boost devices and the plate reset sit at the left under CB, so g and bt stay short (13.2 fF and 14.4 fF of wiring, of which 3.5 fF lies between them). The drain of MS (VOUT) is its three inner stripes.
- MPT and MP1 share an n-well tied to bt. The other PMOS share one tied to vh, and the two NMOS groups each have a substrate ring.
- XRM and XRB are drawn as upright segments in series (8 of 7.25 um and 4 of 7.5 um). Their joints add 3.3% and 2.6% to the drawn values.
- EN and the delay stages are kept out of adjacent tracks, because the coupling between neighbours in the chain kicks the next stage beyond vh.

The ports are labelled on their Metal3 tracks in the order VIN, VOUT, EN, VDD, VSS.

## Results

The block bench (benches/block/sika_bootswitch.sp) drives a pair of switches from a 50 ohm source into 1 pF to 0.35 V. EN is high for 45% of its period with a 300 ps fall, and `en_period` sets the period (50 ns for 20 MHz, 25 ns for 40 MHz). Every test instant scales with the period. Ron is measured with a 200 uA step at the level given. Stress is the largest |Vgs|, |Vgd| or |Vds| of any transistor divided by the supply, over full-scale steps arriving in hold (both directions) and over a full-scale sine of 29/64 of the EN rate. `ron_only=1` stops the bench after Ron and vh, which is all that the sign-off row needs.

### Schematic

Runs of the block bench on the schematic at each corner, at both rates, on 2026-12-25. The pairs are 20 MHz / 40 MHz.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron at 0.34 V (ohm) | 19.9 / 20.5 | 27.3 / 28.7 | 30.1 / 31.3 | 15.2 / 15.4 |
| Ron at 0.54 V (ohm) | 21.2 / 21.9 | 30.1 / 32.0 | 32.4 / 34.1 | 16.0 / 16.3 |
| Ron at 0.74 V (ohm) | 22.6 / 23.4 | 33.2 / 35.7 | 34.9 / 36.9 | 16.8 / 17.2 |
| Ron spread (ohm) | 2.6 / 2.9 | 5.9 / 7.0 | 4.7 / 5.6 | 1.7 / 1.8 |
| vh under VDD (mV) | 123 / 138 | 111 / 125 | 111 / 126 | 134 / 150 |
| stress, steps | 0.969 / 0.969 | 0.969 / 0.969 | 0.971 / 0.971 | 0.954 / 0.954 |
| stress, sine | 0.971 / 0.971 | 0.969 / 0.969 | 0.972 / 0.972 | 0.956 / 0.956 |
| turn-off delay (ns) | 0.38 / 0.38 | 0.62 / 0.61 | 0.57 / 0.57 | 0.27 / 0.26 |
| VDD current per switch (uA) | 38.6 / 43.5 | 32.0 / 36.2 | 31.5 / 35.8 | 47.0 / 52.6 |
| SFDR, differential (dB) | 129 / 117 | 116 / 103 | 119 / 106 | 143 / 128 |
| SFDR, single-ended (dB) | 90 / 83 | 82 / 73 | 84 / 76 | 96 / 89 |

vh is averaged over the last Ron cycle. The turn-off delay runs from EN at half supply to the gate below the lowest signal level (VDD/2 - 0.2 V). The stress is set by the kicks of the delay stages at the first turn-on, when vh has not yet taken any recharge current, and at ff_cold by the gate of MNX and MNIN at turn-off. Hold droop was at most 0.054 mV/us, near the bench resolution, and the feedthrough of an input step in hold at most 0.1 uV. The differential SFDR is that of a mismatch-free pair.

### Extracted

`signoff run signoff/sika_bootswitch.toml` on 2026-12-25 gave SIGNOFF PASS: no DRC error, LVS match, 155 fF of wiring capacitance, and the ron_spread row (at most 10 ohm) met at every corner at both rates on the extracted netlist. The stress rows come from the whole bench on the same netlist (`signoff sim signoff/sika_bootswitch.toml bootswitch --corner ss_cold,ff_cold --at ron_only=0`), on the same day.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron at 0.54 V (ohm) | 20.7 / 21.5 | 29.3 / 31.4 | 31.8 / 33.6 | 15.6 / 15.9 |
| Ron spread (ohm) | 2.6 / 2.9 | 5.9 / 7.1 | 4.7 / 5.7 | 1.6 / 1.7 |
| stress, steps | not run | 0.977 / 0.977 | not run | 0.949 / 0.949 |
| stress, sine | not run | 0.977 / 0.977 | not run | 0.950 / 0.950 |
| turn-off delay (ns) | not run | 0.75 / 0.75 | not run | 0.31 / 0.31 |
| hold feedthrough (mV) | not run | 5.8 / 5.8 | not run | 7.1 / 7.1 |

The extracted stress at ss_cold is set by the EN kick on rst (MN1 gate to source) at the first turn-on. The hold feedthrough is the differential step on the floating sampling capacitors when both inputs step by 0.4 V in hold, carried by the 8.4 fF between VIN and VOUT, most of it between the interleaved stripes of MS. In sika_track the plate is driven by the feedback switch in hold, so this charge comes from the OTA output rather than from the sample.

## Open points

- The bleeder raises the VDD current of each switch from 11.6 to 38.6 uA at tt (20 MHz), about 0.11 mA more for the four switches. It stays within the drivers and clocks line of the supply budget.
- At turn-on VIN supplies the bottom-plate charge (about 0.2 pF times VIN). For the feedback switches this is a step load on the OTA output at the start of hold.
- At 40 MHz and ss_cold the single-ended SFDR falls to 73 dB against 103 dB differential. The budget's 72 dB applies to the pair, and only a mismatch between its two switches brings the even harmonics back.

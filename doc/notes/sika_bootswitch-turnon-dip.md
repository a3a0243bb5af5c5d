# sika_bootswitch: bottom-plate dip at turn-on

## Problem

When MPT opens, the gate takes its charge from the boost capacitor within about 100 ps. With MN1 already off, the bottom plate was floating and was pulled about 0.15 V below ground. MNX2 and MNX carry that dip to the MPT gate (x), so MNX2 saw 1.19 VDD from gate to source and MPX 1.18 VDD from drain to source.

Making MNX2 long and weak only traded the dip for a larger overshoot of x, because its channel couples the rising enbuf onto x.

## Fix

- MN1 is released slowly at turn-on (RB, 16 kohm, with the MN1 gate), so it still holds the bottom plate while the charge is shared.
- A 96 fF capacitor (XCBB) is placed on the bottom plate to absorb the remaining charge step.
- A 19 fF capacitor (XCX) on x slows the MPT turn-on and damps the coupling from enbuf.

The dip is now below 25 mV at ss_cold and ss_hot, which the inner rails absorb.

The long-L delay inverters and the NAND used in an earlier version were dropped. Their weakly driven nodes were kicked beyond the rails by the gate capacitance of the next stage, and the internal node of the NAND stack floated at -0.17 V through the whole track phase.

# sika_bootswitch: coupling between channel tracks

## Problem

The first drawing gave every net its own M3 track in the channel, stacked in the order of the signal path, so EN lay beside enb and each delay stage's output beside the next one. On the extracted cell at ss_cold the stress was 1.007, over the supply: at the first turn-on EN rose and kicked enb to 1.088 V through 4.1 fF of track coupling, which MNS1 saw from gate to source. The neighbouring stages had 3.8 to 3.9 fF to each other, which adds to their gate-drain overlap, and the turn-off delay at ss_cold grew from 0.61 ns in the schematic to 1.03 ns.

## Fix

- Nets whose tracks do not overlap share a row, so the channel shrinks from 18 rows to 10 and the stubs get shorter.
- EN lies between VSS and vh, and no delay stage has its neighbour in the chain in the row next to it. A row left empty over the chain keeps enbuf from enb.
- enb and rst are neighbours, because both rise together from EN.
- EN now couples 1.5 fF to enb and 1.0 fF to rst, and neighbouring stages 0.7 to 1.1 fF. The extracted stress at ss_cold is 0.977, set by the rst kick on MN1 at the first turn-on.

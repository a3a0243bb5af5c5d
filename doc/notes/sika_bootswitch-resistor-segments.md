# sika_bootswitch: poly resistor segments in LVS

## Problem

The bleeder's middle resistor (58 um) and the plate-reset resistor (30 um) are drawn as upright segments of 7.25 and 7.5 um in series, so that they fit the height of the device row. The first drawing shortened each segment, so that the two extra heads of every joint (140 ohm) would be paid back and the drawn chain would simulate at the schematic's value. LVS refused it, because netgen merges series resistors and compares the summed length within 1%.

## Fix

- Every chain's segments now add up to the schematic's length exactly. XRM is 8 segments of 7.25 um and XRB is 4 of 7.5 um.
- The short resistors (XRH, XRL, XRIN) are single segments, whose lower end comes up in Metal2 beside the body, so they get no joints.
- The joints leave XRM 3.3% and XRB 2.6% above their schematic values in the extracted netlist. The lower bleed raises vh by about 3 mV, which the extracted runs include.

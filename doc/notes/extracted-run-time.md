# Run time with the extracted OTA

The first CI run with the extracted OTA took 1894 s for `make test` (a clean clone of commit 00dbdaa, 2026-12-24), over the 30 minutes aimed at, while the benches had taken about 26 minutes with the schematic OTA.

## Cause

Magic extracts every finger of a drawn device as a transistor of its own, so the OTA went from 85 devices in its schematic to 231 in its netlist. The first 300 ns of the step bench at ss_hot took 92 s of CPU with the schematic OTA, 140 s with the extracted one and 160 s with its coupling capacitors removed, so the devices, not the 513 capacitors, cost the time. KLU instead of the default solver gave the same figures and no gain on a calibrate run at ss_cold (131 s against 129 s).

## Fix

- `make extract` merges the fingers that share all four terminals and the length back into one device with the widths, fingers and junctions summed (tcl/merge_fingers.tcl). The same 300 ns took 110 s. Both configurations simulate this netlist through their `extracted` key, and signoff matches it against the schematic.
- calibrate and startup judge two held samples after READY instead of four, and calibrate averages the supply current over two cycles, which takes 100 ns from each of the 48 runs. The held samples after READY differed by less than 0.1 uV in the first run.

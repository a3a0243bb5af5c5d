# Supply current against the budget lines

The calibrate run at tt with each block on its own supply (doc/supply_by_block.txt) puts the OTA at 0.952 mA against its 0.7 mA line and the trim DAC at 0.038 mA against 0.03 mA. The whole circuit draws 1.069 mA, 0.019 mA over the 1.05 mA total of the budget, while the supply_current row (at most 1.7 mA) is met. The clocks, switches, comparator and buffers take 0.059 mA of their 0.3 mA line.

## Cause

The OTA's design currents, as given beside its devices in the schematic, add up to 953 uA, in line with the 952 uA measured. The input tail takes 260 uA and the two top devices 300 uA. The two cascode boosters with their level-shift followers take 320 uA and the bias, CMFB and VCMI references about 73 uA. The DAC's current is its 63.5 unit sources, each a tenth of IREF, plus the reference branch that the OTA's ITRIM sink draws through it.

## Fix

None in the circuit. The row holds with 0.63 mA to spare, and the budget lines (sika-track architecture, Budgets) do not yet account for the boosters and the DAC reference.

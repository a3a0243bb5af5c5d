# sika_bootswitch: inner rail and the EN rate

## Problem

The upper leg of the bleeder (13.5 kohm) carried the boost recharge as well as the 6 uA bleed. The recharge is a fixed charge per cycle, about 5 uA at 20 MHz and twice that at 40 MHz, so vh fell with the EN rate. At ss_cold vh sat 141 mV under the supply at 20 MHz and 191 mV at 40 MHz, and the Ron spread rose from 9.2 to 16.9 ohm against a limit of 10. At ss_hot it rose from 7.3 to 13.2 ohm.

A larger rail capacitor does not help, because the drop is the average recharge current times the upper resistor.

## Attempts

With a bleeder of 3.2 kohm, 30 kohm and 3.2 kohm the rail becomes about four times stiffer. We then set vh by the upper leg alone, all at ss_cold with the old CB (1.09 pF), MNE and MPS2.

| upper leg | vh under VDD, 20 / 40 MHz (mV) | Ron spread, 20 / 40 MHz (ohm) | stress at 20 MHz |
|---|---|---|---|
| 13.5 kohm, 170 kohm middle (before) | 141 / 191 | 9.2 / 16.9 | 0.989 |
| 2.1 kohm (4 um) | 79 / 90 | 5.5 / 5.9 | not run |
| 2.6 kohm (5 um) | 96 / not run | 6.0 / not run | 0.994 |
| 3.2 kohm (6 um) | 112 / 127 | 6.5 / 7.6 | 0.980 |
| 4.2 kohm (8 um) | 143 / 161 | 7.8 / 9.7 | not run |

The device stress now limits how high vh may sit, since the inverter outputs overshoot vh at their edges. The enbuf kick set the 0.980 of the 3.2 kohm case, and its fix is in the note on the enbuf kick.

## Fix

- The bleeder is 3.2 kohm, 30 kohm and 3.2 kohm (about 33 uA at 1.2 V). vh sits 111 mV under the supply at 20 MHz and 125 mV at 40 MHz at ss_cold.
- CB grows from 1.09 to 1.35 pF, which lifts the boost ratio from about 0.90 to 0.92 of vh. The boost voltage across CB stays under vh, so no device sees more than before, and the spread at ss_cold falls by a further 0.6 ohm.
- The schematic's spread is now 5.9 and 7.0 ohm at ss_cold at 20 and 40 MHz.

The bleed raises the current of each switch by about 27 uA, which is about 0.11 mA for the four switches at tt.

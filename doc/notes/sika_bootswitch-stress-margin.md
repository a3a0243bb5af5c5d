# sika_bootswitch: device stress margin

## Problem

With every transistor between VDD and ground, the hold state puts exactly the supply across many devices (MP1 gate to source, MN1 gate to source, MNX2 drain to source, every inverter). Any overshoot beyond a rail then counts in full. A plain inverter (1 um and 0.5 um) driven by a 300 ps edge overshoots its output by 34 mV at ss_cold, because near the switching point both of its devices are off and the input couples through the gate-drain overlap. A 1 ns edge or a 30 fF load still leaves 11 to 14 mV. Slowing edges or adding capacitance can therefore never bring the figure to 1.0.

## Attempts

| attempt | change | stress tt / ss_cold / ss_hot / ff_cold | Ron at ss_cold, 0.34 / 0.54 / 0.74 V (ohm) | turn-off tt / ss_cold / ss_hot (ns) |
|---|---|---|---|---|
| 1 | full-rail cell, RC-delayed gate discharge | 1.039 / 1.064 / 1.039 / 1.036 | 25.4 / 27.6 / 30.2 | 0.77 / 1.16 / 1.11 |
| 2 | same devices on inner rails vh and vl | 0.966 / 0.982 / 0.968 / not run | 35.2 / 40.2 / 45.3 | 0.68 / 1.12 / 1.02 |
| 3 | RC delays removed, input and delay stages widened, MN1 10 um, MNC 8 um, MPT 14 um | not run / 1.007 / 0.980 / not run | 36.3 / 41.7 / 47.3 | not run / 0.51 / 0.47 |
| 4 | 10 fF back on enb, CB 1.09 pF, MS 42 um, MPA 2 um, MNE 12 um, MPX 6 um | 0.977 / 0.989 / 0.979 / 0.962 | 29.8 / 34.5 / 39.0 | 0.33 / 0.54 / 0.50 |

Stress figures are the worse of the steps and the sine runs, or the steps run alone where the sine was not run. Attempts 2 and 3 also missed the Ron spread at ss_cold (10.1 and 11.0 ohm against 10 ohm).

## Fix

The bleeder (13.5 kohm, 170 kohm, 13.5 kohm, about 6 uA) makes vh about 0.08 V under VDD and vl about 0.08 V over ground, each held by its own capacitor. The PMOS sources, the boost charge and the x level come from vh, and the NMOS sources of the two EN input stages sit on vl. Every device then sees at most vh in steady state, and EN itself may overshoot by up to vl without harm. The boost ratio falls to about 0.9 vh, which a 1.09 pF CB and a 42 um switch make up for at ss_cold.

In attempt 3 the EN stage drove enb with nothing but the next gate on it, and EN rising kicked enb 80 mV above vh. The 10 fF capacitor on enb brings that kick back within the margin.

A fifth try with a 1.35 pF CB and a 15.6 kohm upper resistor gave a Ron spread of 10.2 ohm at ss_cold, so attempt 4 was kept.

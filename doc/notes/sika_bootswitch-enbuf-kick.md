# sika_bootswitch: enbuf kick at turn-off

## Problem

The stiffer rail leaves the stress set by how far the inverter outputs overshoot vh, so every millivolt of vh that the Ron spread needs comes off the stress margin. The largest overshoot was on enbuf at turn-off. enb_late rises within about 50 ps and couples through the gate-drain overlap of MPE and MNE onto enbuf, which reached 1.058 V at ss_cold (74 mV over vh just before the edge) before MNE pulled it down. MNE's drain-source voltage set the stress at ss_cold to 0.980 with a 3.2 kohm upper leg and to 0.994 with 2.6 kohm. MNX2 (gate to source) and MPX (gate to drain) see the same kick.

## Fix

- MNE goes from 12 to 6 um and MPS2 from 6 to 3 um. The overlap is halved and enb_late rises more slowly, so enbuf peaks at 1.034 V (50 mV over vh).
- The stress at ss_cold falls to 0.968. It is now set by the kicks of the delay stage (MNS2) in the first cycle after power-up, when vh has not yet taken any recharge current.
- The gate still discharges in time. The turn-off delay at ss_cold rises from 0.54 to 0.61 ns.

Other trials at ss_cold gave 0.971 for MNE at 8 um alone, 0.972 for MPS2 at 3 um alone and 0.969 for MPE at 2 um with MNE at 8 um.

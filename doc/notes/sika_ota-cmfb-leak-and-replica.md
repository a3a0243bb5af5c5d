# sika_ota: held common mode 75 mV high at ff_cold

The second whole CI run (2026-12-24) gave a startup common-mode error of 74.5 mV at ff_cold and 20.8 mV at ss_cold against 20 mV. A scratch rerun of that bench at ff_cold with the waveforms kept showed a steady error, the same from 0.8 us to the end of the run, so it was not a start-up effect. In hold CMFB sat 0.10 V above the outputs where the switched-capacitor network stores vbref - VCM, 0.17 V.

Cause: the leak PMOS of the CMFB DC path had their gate bias from a diode whose source sat at VCM, the output side. In operation CMFB sits near vbref, 0.17 V above the outputs at ff_cold, so the CMFB end became the source and the leak device's VSG grew by that drop. In subthreshold at -40 C that is a factor of several hundred, tens of nA, which bled the stored charge of the sense capacitors every cycle. The smaller ss_cold error came from the vbref replica instead: the balance gate voltage there lies 18 mV below vbref.

Fix: the diode's source moved to vbref, so the leak devices see the diode's VSG in operation, and the replica current rose from 11.5 to 12.8 uA (xmrs 3.45 um to 3.85 um wide) to centre what the replica leaves. Scratch 1.2 us runs of the startup bench with the changed cell gave a held common-mode error of +9.2 mV at ff_cold and -8.6 mV at ss_cold, against +74.5 and -20.5 mV before (the diode move alone gave -5.9 and -20.5 mV, and leaving the leak path out altogether -11.7 mV at ff_cold). The replica still does not follow the input pair's share of the folding current, which is why the corners spread by 18 mV.

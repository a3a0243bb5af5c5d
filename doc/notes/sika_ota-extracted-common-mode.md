# sika_ota: held common mode off after extraction

The first CI run with the extracted OTA (a clean clone of commit 00dbdaa, 2026-12-24) missed the startup row at every corner: the output common mode 2 us after the supply ramp sat 39 to 88 mV from VCM against 20 mV, where the schematic gave 9 to 11 mV (the design review's startup runs). The error did not decay, so the CMFB had settled to the wrong level.

## Cause

A copy of the tt startup deck with every extracted coupling capacitor of the OTA removed came back to 3 mV, so the wiring was the cause. In the layout's switch channel the PH1 track ran beside CMFB with 6.7 fF of coupling, against 2.5 fF from PH1B. CMFB holds its charge in hold, and its total capacitance is about 0.9 pF, so each PH1 edge left it about 5.6 mV low. The sense capacitors divide the output's common mode by about nine onto CMFB, which turned that step into some 50 mV at the outputs. The 25 fF refresh capacitors also had 4 to 5 fF of wiring on each plate, which shifts the level they restore.

## Fix

- layout/sika_ota.tcl keeps the clock tracks at the far side of every channel, 2 um from the other nets. CMFB now sees 2.52 fF from PH1 and 2.53 fF from PH1B.
- The refresh capacitors went from 25 to 100 fF, so the wiring on their plates matters four times less. They meet the outputs only in track, so hold settling does not see them.

With the balanced clocks alone the tt startup deck gave 19 mV. The figures with both changes are those of the CI run in the README.

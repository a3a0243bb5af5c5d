# sika_ota: hold noise over the row

The first cut held 315 to 320 uV of hold noise at the three 105 C corners, and with the sampled kT/C the estimate was 334 to 338 uV against the 250 uV row (the CI run of commit c68fa8b). The OTA carried nearly all of it, and the NMOS-cascode boosters alone gave 240 uV.

## Cause

Three mechanisms added up, each found by quieting one device at a time in copies of the noise deck at tt, ss_hot and ff_cold (scratch runs of `signoff sim ... noise --at temp=105` on 2026-12-24, working copy after c68fa8b).

- Each booster holds its folding or top node at its own input noise, and that voltage drives a noise current into the folding node's conductance (the sink and input-pair gds, 0.21 mS at tt). At ss_hot the sinks sat at VDS 0.15 V, under their 0.21 V VDSAT, so that conductance rose to 0.8 mS once the main path was scaled up.
- Above the booster's own bandwidth, noise current injected at the booster output (the mirror output device and the pair) reaches the OTA output in the ratio of the folding node's capacitance to the booster output's. The cascode's Cgs is bootstrapped there, so the booster output had only tens of femtofarads against 200 fF at the folding node, and the mirror output device was the largest single source.
- The booster devices ran at 4 to 10 uA, with 5 uA level-shift followers.

## Fix

- Both booster types run at three to four times their current, with wide followers so the NMOS pair keeps its VDS at ss_cold, and a wider mirror for the same reason.
- A 220 fF cap_cmim on each booster output, which also compensates the booster.
- The NMOS booster reference moved from 0.22 to 0.26 V, so the sinks keep about 50 mV above VDSAT at ss_hot.
- The main path is scaled by 1.3, and 0.38 pF across OUTP and OUTN limits the noise bandwidth. Settling at ss_hot went from 14.6 to 14.8 ns.

At tt and 105 C the hold noise went from 318 uV to 268 uV with the booster currents and the new reference, to 215 uV with 125 fF booster output capacitors, and to 168 uV with the final sizes, the bandwidth capacitor and the main path scaled (the same scratch runs). In the CI run of commit 66baea9, with the OTA drawn and extracted, the bench gives 163 to 175 uV of hold noise and 192 to 207 uV in all at the three 105 C corners.

## Trap on the way

A first scaling made every PMOS wider by widening its fingers, and the tail then carried less current than before. The kit's PMOS model loses current density above about 16 um a finger (a scan at 0.6 V drive gave 45.8 uA/um at 14 um and 29.2 uA/um at 30 um). Every device now keeps its fingers at 10 um or less, and the tail keeps the 14 um fingers of its diode.

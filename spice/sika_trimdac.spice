.subckt sika_trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL IREF OUTP OUTN VDD VSS

* REFERENCE
* The amplifier's bias sinks IREF, so the unit tracks the input pair's current
xref IREF IREF VDD VDD sg13_lv_pmos w=5u l=4u ng=10 as=0.85p ad=0.95p ps=13.4u pd=11.9u    ; ten units, unit current a tenth of IREF

* UNIT SOURCES
* Each bit's 2^k units are fingers of one device with the unit's W and L,
* 0.5 um by 4 um, for 1.6% current mismatch a unit
xsrc0 tail0 IREF VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; one unit
xsrc1 tail1 IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=2 as=0.17p ad=0.19p ps=1.68u pd=1.76u         ; two units
xsrc2 tail2 IREF VDD VDD sg13_lv_pmos w=2u l=4u ng=4 as=0.36p ad=0.38p ps=3.44u pd=3.52u         ; four units
xsrc3 tail3 IREF VDD VDD sg13_lv_pmos w=4u l=4u ng=8 as=0.74p ad=0.76p ps=6.96u pd=7.04u         ; eight units
xsrc4 tail4 IREF VDD VDD sg13_lv_pmos w=8u l=4u ng=16 as=1.5p ad=1.52p ps=14u pd=14.1u           ; sixteen units
xsrc5 tail5 IREF VDD VDD sg13_lv_pmos w=16u l=4u ng=32 as=3.02p ad=3.04p ps=28.1u pd=28.2u       ; thirty-two units
xsrchalf tailhalf IREF VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit by twice the length

* BIT COMPLEMENTS
xinv0p trim0b TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; drives two small gates
xinv0n trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; half the PMOS width for an even edge
xinv1p trim1b TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p
xinv1n trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n
xinv2p trim2b TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p
xinv2n trim2b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n
xinv3p trim3b TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p
xinv3n trim3b TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n
xinv4p trim4b TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p
xinv4n trim4b TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n
xinv5p trim5b TRIM5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p
xinv5n trim5b TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n
xinvcalp calb CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; as xinv0p, drives the two half-unit gates
xinvcaln calb CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; as xinv0n

* STEERING
* A set bit sends its units to OUTN, which lowers the held OUTP-OUTN.
* Switches are small because each carries at most 13 uA into a low node.
xsw0p OUTP TRIM0 tail0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; off when the bit is set
xsw0n OUTN trim0b tail0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on when the bit is set
xsw1p OUTP TRIM1 tail1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0p, the current is still small
xsw1n OUTN trim1b tail1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0n
xsw2p OUTP TRIM2 tail2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0p, the current is still small
xsw2n OUTN trim2b tail2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0n
xsw3p OUTP TRIM3 tail3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0p, the current is still small
xsw3n OUTN trim3b tail3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0n
xsw4p OUTP TRIM4 tail4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; wider for the larger current
xsw4n OUTN trim4b tail4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; matched to xsw4p
xsw5p OUTP TRIM5 tail5 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; twice xsw4p for twice the current
xsw5n OUTN trim5b tail5 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; matched to xsw5p

* HALF-STEP UNIT
* In calibration the half unit raises OUTP-OUTN, so the one-sided residue
* of the search is centred once CAL falls
xswhalfp OUTP calb tailhalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on while CAL is high
xswhalfn OUTN CAL tailhalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on once CAL falls

.ends

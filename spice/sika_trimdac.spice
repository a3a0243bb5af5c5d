.subckt sika_trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL IREF OUTP OUTN VDD VSS

* REFERENCE
* The amplifier's bias sinks IREF, a fixed share of IBIAS. It biases the gm
* replica below and no longer sets the unit itself.
xref IREF IREF VDD VDD sg13_lv_pmos w=4.8u l=4u ng=6 as=1.088p ad=0.816p ps=9.12u pd=6.84u    ; six 1 uA fingers, the mirror unit of the replica's currents

* GM REPLICA
* The unit must follow the input pair's gm over temperature, so that the
* output-referred step, the unit over gm, stays flat and the code found at
* one temperature holds at the other. A PMOS pair biased like the input pair
* and driven by a fixed 14 mV difference gives a current difference of gm
* times 14 mV, and that difference is the unit's reference.
xrt rs IREF VDD VDD sg13_lv_pmos w=19.2u l=4u ng=24 as=3.536p ad=3.264p ps=29.64u pd=27.36u    ; 24 uA tail, a fixed share of IBIAS as the input pair's tail is
xra da vga rs rs sg13_lv_pmos w=104u l=0.65u ng=12 as=20.63p ad=17.68p ps=126.1u pd=108.1u    ; W/L 160 at 12 uA, a lower density than the input pair, so its gm falls a little faster with heat and covers the loop's own fall
xrb db vgb rs rs sg13_lv_pmos w=104u l=0.65u ng=12 as=20.63p ad=17.68p ps=126.1u pd=108.1u    ; matched to xra; L 0.65 um keeps the pair's threshold mismatch at 0.4 mV, 3% of the 14 mV difference
* The replica's gate level copies the VCMI generator (a resistor drop below
* VDD and a diode at the input pair's density), so its tail keeps headroom
* at every corner. The resistor drop is a third of VCMI's, which lifts the
* gates and leaves the pair's drains room above the NMOS diodes.
xrcx VDD cxs VSS rppd w=0.5u l=40u b=0    ; 0.08 V at 4 uA; with the replica at a lower density than the diode, the tail keeps about 0.2 V at ss_cold
xpcx vga vga cxs cxs sg13_lv_pmos w=1.78u l=0.13u as=0.6052p ad=0.6052p ps=4.24u pd=4.24u    ; input pair density at 4 uA, a fifth of the VCMI diode
xrdv vga vgb VSS rppd w=0.5u l=6.8u b=0    ; 14 mV at 4 uA sets the step; rppd moves 2.5% from -40 to 105 C
xlg ng IREF VDD VDD sg13_lv_pmos w=3.2u l=4u ng=4 as=0.816p ad=0.544p ps=6.84u pd=4.56u    ; 4 uA for the gate chain
xng ng ng VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; strong inversion, so xns keeps its current with its drain 0.2 V off
xns vgb ng VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; sinks the gate chain's 4 uA
* The difference of the pair's currents: both drains see equal NMOS
* diodes, so they sit about 40 mV apart at every corner and temperature,
* and the pair's output conductance adds almost no temperature term.
* Mirrors of both currents meet at vpu, where the diode xpu takes what the
* higher one has in excess.
xna da da VSS VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; W/L 1 in moderate inversion, 0.5 mV threshold mismatch
xnb db db VSS VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; matched to xna
xma pa da VSS VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; copies the lower current, xra's
xmb vpu db VSS VSS sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; copies the higher current, xrb's, out of vpu
xpa pa pa VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u    ; turns xra's current round
xpb vpu pa VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u    ; gives xra's current back into vpu
xpu vpu vpu VDD VDD sg13_lv_pmos w=3.2u l=4u ng=4 as=0.816p ad=0.544p ps=6.84u pd=4.56u    ; carries the difference, about 4 uA at ss_cold; four units, so a unit is a quarter of it
xcpu vpu VDD cap_cmim w=20u l=20u    ; 0.6 pF keeps the mirrors' noise on vpu out of the hold band

* UNIT SOURCES
* Each bit's 2^k units are fingers of one device with the unit's W and L,
* 0.8 um by 4 um, for 1.3% current mismatch a unit. A unit is a quarter
* of the replica's difference, which puts the step near 0.6 mV at ss and
* 0.8 to 0.9 mV at ff at both temperature ends: the smaller side of the
* range stays above 5 sigma of the offset before calibration, and the step
* within 1 mV.
xsrc0 tail0 vpu VDD VDD sg13_lv_pmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       ; one unit
xsrc1 tail1 vpu VDD VDD sg13_lv_pmos w=1.6u l=4u ng=2 as=0.544p ad=0.272p ps=4.56u pd=2.28u       ; two units
xsrc2 tail2 vpu VDD VDD sg13_lv_pmos w=3.2u l=4u ng=4 as=0.816p ad=0.544p ps=6.84u pd=4.56u       ; four units
xsrc3 tail3 vpu VDD VDD sg13_lv_pmos w=6.4u l=4u ng=8 as=1.36p ad=1.088p ps=11.4u pd=9.12u        ; eight units
xsrc4 tail4 vpu VDD VDD sg13_lv_pmos w=12.8u l=4u ng=16 as=2.448p ad=2.176p ps=20.52u pd=18.24u   ; sixteen units
xsrc5 tail5 vpu VDD VDD sg13_lv_pmos w=25.6u l=4u ng=32 as=4.624p ad=4.352p ps=38.76u pd=36.48u   ; thirty-two units
xsrchalf tailhalf vpu VDD VDD sg13_lv_pmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; half a unit by twice the length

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
* A switch's source is its tail, which rises until the switch carries the
* bit's current, and the units' headroom is what is left above it.
xsw0p OUTP TRIM0 tail0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; off when the bit is set
xsw0n OUTN trim0b tail0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on when the bit is set
xsw1p OUTP TRIM1 tail1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0p, the current is still small
xsw1n OUTN trim1b tail1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0n
xsw2p OUTP TRIM2 tail2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0p, the current is still small
xsw2n OUTN trim2b tail2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as xsw0n
xsw3p OUTP TRIM3 tail3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; four units a um, as bits 4 and 5
xsw3n OUTN trim3b tail3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; matched to xsw3p
xsw4p OUTP TRIM4 tail4 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; four units a um
xsw4n OUTN trim4b tail4 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; matched to xsw4p
xsw5p OUTP TRIM5 tail5 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; four units a um, drain shared in the middle
xsw5n OUTN trim5b tail5 VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u    ; matched to xsw5p

* HALF-STEP UNIT
* In calibration the half unit raises OUTP-OUTN, so the one-sided residue
* of the search is centred once CAL falls
xswhalfp OUTP calb tailhalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on while CAL is high
xswhalfn OUTN CAL tailhalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on once CAL falls

.ends

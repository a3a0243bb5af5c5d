.subckt sika_comparator INP INN CLK EN OUT VDD VSS

* ENABLE
xenbp enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; local complement of EN
xenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; half the PMOS width for an even edge

* INPUT SWITCHES
* Closed only in calibration. Near mid-rail at ss_cold the NMOS carries
* nearly all the current, because the PMOS threshold is about VDD/2 there.
xswpn INP EN gatep VSS sg13_lv_nmos w=14u l=0.75u as=4.76p ad=4.76p ps=28.68u pd=28.68u      ; long gate conducts at mid-rail, 23 fF off-state load with xswpp
xswpp INP enb gatep VDD sg13_lv_pmos w=14u l=0.75u as=4.76p ad=4.76p ps=28.68u pd=28.68u     ; covers the upper input range
xswnn INN EN gaten VSS sg13_lv_nmos w=14u l=0.75u as=4.76p ad=4.76p ps=28.68u pd=28.68u      ; matched to the INP side
xswnp INN enb gaten VDD sg13_lv_pmos w=14u l=0.75u as=4.76p ad=4.76p ps=28.68u pd=28.68u    ; matched to xswpp

* GATE CLAMPS
* Hold the preamplifier gates at VSS in normal mode. Left floating, they
* keep the pair on while its source node charges, and the supply current
* falls only as 1/t (still 50 nA 130 ns after EN falls at ss_cold).
xclampp gatep enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum, behind the switches
xclampn gaten enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; matched to xclampp

* PREAMPLIFIER BIAS
* The reference current is (VDD - VGS) / 80 kohm and the loads are cut from
* the same rppd, so the load drop follows the supply and the outputs stay
* near 0.68 V at every corner.
xbiasen rtop enb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; a few mV drop at 10 uA
xrref rtop nbias VSS rppd w=1u l=308u b=0                                                     ; 80 kohm, four loads in series
xbiasd nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; long gate for mirror accuracy
xbiasoff nbias enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; holds the tail off in normal mode
xpretail pretail nbias VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.6p ad=6.08p ps=43.8u pd=35.04u  ; eight times the reference

* PREAMPLIFIER
* prep is the drain of the INN device, so it rises when INP is above INN
xprep prem gatep pretail VSS sg13_lv_nmos w=192u l=2u ng=12 as=42.6p ad=36.5p ps=229.3u pd=196.6u  ; 384 um2 for 0.28 mV pair sigma, weak inversion for gain
xpren prep gaten pretail VSS sg13_lv_nmos w=192u l=2u ng=12 as=42.6p ad=36.5p ps=229.3u pd=196.6u  ; matched to xprep
xloadp VDD prem VSS rppd w=1u l=50u b=0    ; 13 kohm, gain of about 9.5
xloadn VDD prep VSS rppd w=1u l=50u b=0    ; matched to xloadp
Cwire_prep prep VSS 5f                     ; 40 um past the pair to the StrongARM
Cwire_prem prem VSS 5f    ; matched to Cwire_prep

* STRONGARM
xinp p prep tail VSS sg13_lv_nmos w=48u l=0.5u ng=4 as=13.7p ad=9.12p ps=74.28u pd=49.52u    ; 24 um2, offset divided by the preamplifier gain
xinn q prem tail VSS sg13_lv_nmos w=48u l=0.5u ng=4 as=13.7p ad=9.12p ps=74.28u pd=49.52u    ; matched to xinp
xtail tail CLK VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u  ; strobe-gated, wide so the pair sets the current

* REGENERATION
xlatn1 x y p VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; 4 um2, largest that keeps 0.7 ns at ss_cold
xlatn2 y x q VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; matched to xlatn1
xlatp1 x y VDD VDD sg13_lv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; counts only 1/50 at the input
xlatp2 y x VDD VDD sg13_lv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; matched to xlatp1

* RESET
xrstx x CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; precharge within a track phase
xrsty y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matched to xrstx
xrstp p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; clears the pair's drains too
xrstq q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matched to xrstp

* LATCH BUFFERS
* Equal loads on x and y whatever OUT holds, so the last decision leaves no
* offset behind
xbufxp xn x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; minimum load on x
xbufxn xn x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum, half the PMOS width
xbufyp yn y VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; matched to x
xbufyn yn y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; matched to xbufxn

* SR LATCH
* xn rises when INP is above INN and sets OUT. Both stay low in reset, so
* OUT holds the last decision.
xnor1p1 nor1 xn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; outb = NOR(xn, OUT)
xnor1p2 outb OUT nor1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; in series with xnor1p1, same width
xnor1n1 outb xn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum pull-down, the two stacked PMOS are 4x wider to match it
xnor1n2 outb OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as xnor1n1
xnor2p1 nor2 yn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; OUT = NOR(yn, outb)
xnor2p2 OUT outb nor2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; in series with xnor2p1, same width
xnor2n1 OUT yn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to xnor1n1
xnor2n2 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; matched to xnor1n2

.ends

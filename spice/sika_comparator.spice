.subckt sika_comparator INP INN CLK EN OUT VDD VSS

* INPUT SWITCHES
* Closed only in calibration, so in normal mode the outputs see only the
* off switches. Long gates lower the threshold at mid-rail.
xenbp enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; local complement of EN
xenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xswpn INP EN gatep VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 7 kohm at ss_cold, 10 fF off
xswpp INP enb gatep VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; covers the NMOS near VDD/2
xswnn INN EN gaten VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; matched to the INP side
xswnp INN enb gaten VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* 80 um by 0.75 um each, 60 um2 for 0.7 mV sigma of the pair. Longer gates
* of the same area gave too little current to integrate within 1 ns at
* ss_cold.
xinp p gatep tail VSS sg13_lv_nmos w=80u l=0.75u ng=16 as=17.1p ad=15.2p ps=96.8u pd=86u
xinn q gaten tail VSS sg13_lv_nmos w=80u l=0.75u ng=16 as=17.1p ad=15.2p ps=96.8u pd=86u
xtail tail CLK VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4 as=5.44p ad=6.08p ps=41.4u pd=34.4u  ; strobe-gated, wide so the pair sets the current

* REGENERATION
xlatn1 x y p VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; cross-coupled, fast
xlatn2 y x q VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatp1 x y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cross-coupled, matched
xlatp2 y x VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
xrstx x CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; precharge within a track phase
xrsty y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstp p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; clears the pair's drains too
xrstq q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH BUFFERS
* Equal loads on x and y whatever OUT holds, so the last decision leaves no
* offset behind
xbufxp xn x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; minimum load on x
xbufxn xn x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbufyp yn y VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; matched to x
xbufyn yn y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* SR LATCH
* xn rises when INP is above INN and sets OUT. Both stay low in reset, so
* OUT holds the last decision.
xnor1p1 nor1 xn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; outb = NOR(xn, OUT)
xnor1p2 outb OUT nor1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor1n1 outb xn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor1n2 outb OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor2p1 nor2 yn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; OUT = NOR(yn, outb)
xnor2p2 OUT outb nor2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor2n1 OUT yn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor2n2 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends

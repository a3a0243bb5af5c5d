.subckt sika_ota INP INN OUTP OUTN VDD VSS
* INPUT PAIR
xmin1 a INP tail tail sg13_lv_pmos w=4u l=0.13u ; a comment with a = sign
xmin2 b INN tail tail
+ sg13_lv_pmos w=4u l=0.13u
xrref VDD tail VSS rppd w=0.5u l=10u b=0 $ a resistor
* SWITCHED-CAPACITOR CMFB
xcs OUTP cm cap_cmim w=5u l=5u
xmsw OUTP PH1 cm VSS sg13_lv_nmos w=0.5u l=0.5u
.ends

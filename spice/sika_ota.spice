.subckt sika_ota INP INN OUTP OUTN VCM VCMI IBIAS ITRIM TRIMP TRIMN PH1 PH1B PH2 PH2B VDD VSS CMFB CMCTL

* BIAS MIRRORS
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; unit NMOS density 3.3 uA/um at 20 uA, long L for matching
xmbp vbp IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA into the PMOS diode
xmpd vbp vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  ; same density as the tail
xmtrim ITRIM IBIAS VSS VSS sg13_lv_nmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; DAC reference, 1.8/6 of the unit so the trim step keeps its share of the input gm

* INPUT PAIR
xmtail tail vbp VDD VDD sg13_lv_pmos w=168u l=0.5u ng=12 as=36.12p ad=31.92p ps=201.2u pd=172.6u  ; 12 fingers of the diode, 260 uA at tt; finger width kept at the diode's 14 um
xmin1 TRIMN INP tail tail sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  ; gm/Id near 17 at 130 uA, minimum L for low input capacitance; 8 fingers for the ABBA/BAAB pair
xmin2 TRIMP INN tail tail sg13_lv_pmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u  ; matched to xmin1

* FOLDING SINKS
xmsinkp TRIMP IBIAS VSS VSS sg13_lv_nmos w=78u l=1u ng=8 as=17.75p ad=14.82p ps=101.1u pd=81.04u  ; 13x unit, input plus cascode plus half the trim current; 10 um fingers or less, as wider fingers leave the model's range
xmsinkn TRIMN IBIAS VSS VSS sg13_lv_nmos w=78u l=1u ng=8 as=17.75p ad=14.82p ps=101.1u pd=81.04u  ; matched to xmsinkp

* OUTPUT CASCODES
xmncp OUTP gnp TRIMP VSS sg13_lv_nmos w=26u l=0.5u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u  ; L 0.5 um for low VGS under the booster output; 4 fingers to interleave with xmncn
xmncn OUTN gnn TRIMN VSS sg13_lv_nmos w=26u l=0.5u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u  ; matched to xmncp
xmpcp OUTP gpp topp topp sg13_lv_pmos w=78u l=0.25u ng=8 as=17.75p ad=14.82p ps=101.1u pd=81.04u  ; low density keeps VSG small for the booster
xmpcn OUTN gpn topn topn sg13_lv_pmos w=78u l=0.25u ng=8 as=17.75p ad=14.82p ps=101.1u pd=81.04u  ; matched to xmpcp
xmptp topp CMCTL VDD VDD sg13_lv_pmos w=84u l=0.5u ng=12 as=18.06p ad=15.96p ps=103.2u pd=88.56u  ; carries the 150 uA cascode current at gm/Id near 11, 7 um fingers
xmptn topn CMCTL VDD VDD sg13_lv_pmos w=84u l=0.5u ng=12 as=18.06p ad=15.96p ps=103.2u pd=88.56u  ; matched to xmptp
xcgpp gpp VDD cap_cmim w=12u l=12u  ; 220 fF on the booster output, so booster noise injected there stays small against the top node capacitance
xcgpn gpn VDD cap_cmim w=12u l=12u  ; matched to xcgpp
xcgnp gnp VSS cap_cmim w=12u l=12u  ; 220 fF on the booster output, so booster noise injected there stays small against the folding node capacitance
xcgnn gnn VSS cap_cmim w=12u l=12u  ; matched to xcgnp
xcdiff OUTP OUTN cap_cmim w=16u l=16u  ; 0.38 pF across the outputs limits the hold noise bandwidth, sized for 15 ns settling at ss_hot

* NMOS CASCODE BOOSTER, OUTP SIDE
xmnfsp nlsp vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; copy of the vbp diode, 20 uA follower bias
xmnfrp nlrp vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; copy of the vbp diode, 20 uA follower bias
xmnfp VSS TRIMP nlsp nlsp sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; wide, so its VSG stays low and the pair below keeps its VDS at ss_cold
xmnfqp VSS vrn nlrp nlrp sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; same shift on the reference
xmnbtp nbtp IBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 2x unit, 40 uA tail
xmnbip gnp nlsp nbtp VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; long L for booster gain, gm/Id near 15
xmnbrp nbmp nlrp nbtp VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; matched to the input device
xmnbdp nbmp nbmp VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; mirror load, wide enough that the reference device keeps 0.17 V VDS at ss_cold
xmnbop gnp nbmp VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; matched mirror output

* PMOS CASCODE BOOSTER, OUTP SIDE
xmpbtp pbtp IBIAS VSS VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 4x unit, 80 uA tail
xmpbip gpp topp pbtp pbtp sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; short L and narrow for high VGS, so the output can reach the cascode gate
xmpbrp pbmp vrp pbtp pbtp sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; matched to the input device
xmpbdp pbmp pbmp VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  ; mirror load
xmpbop gpp pbmp VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  ; matched mirror output

* NMOS CASCODE BOOSTER, OUTN SIDE
xmnfsn nlsn vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; copy of the vbp diode, 20 uA follower bias
xmnfrn nlrn vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; copy of the vbp diode, 20 uA follower bias
xmnfn VSS TRIMN nlsn nlsn sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; as xmnfp
xmnfqn VSS vrn nlrn nlrn sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; same shift on the reference
xmnbtn nbtn IBIAS VSS VSS sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 2x unit, 40 uA tail
xmnbin gnn nlsn nbtn VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; as xmnbip
xmnbrn nbmn nlrn nbtn VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; matched to the input device
xmnbdn nbmn nbmn VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; as xmnbdp
xmnbon gnn nbmn VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; matched mirror output

* PMOS CASCODE BOOSTER, OUTN SIDE
xmpbtn pbtn IBIAS VSS VSS sg13_lv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 4x unit, 80 uA tail
xmpbin gpn topn pbtn pbtn sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; as xmpbip
xmpbrn pbmn vrp pbtn pbtn sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; matched to the input device
xmpbdn pbmn pbmn VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  ; mirror load
xmpbon gpn pbmn VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u  ; matched mirror output

* BOOSTER REFERENCES
xmrnsrc vrn vbp VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; 10 uA
xrrn vrn VSS VSS rppd w=0.5u l=40u b=0  ; 0.26 V at 10 uA, 50 mV above the sink VDSAT at ss_hot
xrrp VDD vrp VSS rppd w=0.5u l=34.6u b=0  ; 0.18 V at 10 uA sets the top VSD
xmrpd vcpr vcpr vrp VDD sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; cascode density at 10 uA
xmrps vcpr IBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 10 uA

* CMFB REFERENCE
xmrt xref vbref VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; one 7 um finger of the top device, so its VSG at the same density matches
xmrc vbref vcpr xref VDD sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; a 6 um slice of the cascode
xmrs vbref IBIAS VSS VSS sg13_lv_nmos w=3.85u l=1u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u  ; 12.8 uA, the top density and 3% more, which keeps the held common mode within 11 mV of VCM from a cold start
xcbref vbref VSS cap_cmim w=10u l=10u  ; 150 fF holds vbref against the Cr charge

* TOP-PLATE COMMON MODE
xrcmi VDD cmis VSS rppd w=1u l=53.8u b=0  ; 0.28 V at 20 uA, equal to the tail headroom
xmcmi VCMI VCMI cmis cmis sg13_lv_pmos w=8.9u l=0.13u ng=2 as=3.026p ad=1.691p ps=19.16u pd=9.66u  ; input pair density at 20 uA
xmcmis VCMI IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA
xccmi VCMI VSS cap_cmim w=36.5u l=36.5u  ; 2 pF absorbs the top-plate charge on PH1

* SWITCHED-CAPACITOR CMFB
xcsp OUTP CMFB cap_cmim w=5.77u l=5.77u  ; 50 fF sense
xcsn OUTN CMFB cap_cmim w=5.77u l=5.77u  ; 50 fF sense
xcrp crpo crpc cap_cmim w=8.16u l=8.16u  ; 100 fF refresh, so the extracted nodes' parasitics move the held common mode little
xcrn crno crnc cap_cmim w=8.16u l=8.16u  ; matched to xcrp
xmsw1n OUTP PH1 crpo VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw1p OUTP PH1B crpo VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw2n crpc PH1 CMFB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw2p crpc PH1B CMFB VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw3n OUTN PH1 crno VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw3p OUTN PH1B crno VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw4n crnc PH1 CMFB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw4p crnc PH1B CMFB VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw5n VCM PH2 crpo VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw5p VCM PH2B crpo VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw6n crpc PH2 vbref VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw6p crpc PH2B vbref VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw7n VCM PH2 crno VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw7p VCM PH2B crno VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw8n crnc PH2 vbref VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; L 0.5 um passes mid-rail at ss cold
xmsw8p crnc PH2B vbref VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L 0.5 um passes mid-rail at ss cold

* CMFB DC PATH
* Weak subthreshold PMOS from each output to CMFB give CMFB a DC level near the output
* common mode in .op and carry the CMCTL gate leakage. Their gate bias comes from a diode
* whose source sits at vbref, the level that CMFB holds in operation, so a leak device
* whose CMFB end is the higher one still sees the diode's VSG. The path tracks process
* and temperature and stays far above the 2 Mohm of the refresh capacitors.
xmlkb vlk IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; about 150 nA
xmlkr vbref vlk vlk VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; at vbref, the level CMFB holds, 1000x stronger than the leak devices
xmlkp OUTP vlk CMFB VDD sg13_lv_pmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; W/L 1/1000 of the diode
xmlkn OUTN vlk CMFB VDD sg13_lv_pmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; W/L 1/1000 of the diode
.ends sika_ota

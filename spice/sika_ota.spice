.subckt sika_ota INP INN OUTP OUTN VCM VCMI IBIAS ITRIM TRIMP TRIMN PH1 PH1B PH2 PH2B VDD VSS CMFB CMCTL

* BIAS MIRRORS
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; unit NMOS density 3.3 uA/um at 20 uA, long L for matching
xmbp vbp IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA into the PMOS diode
xmpd vbp vbp VDD VDD sg13_lv_pmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  ; same density as the tail
xmtrim ITRIM IBIAS VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; 4 uA, a fixed fraction of the tail current

* INPUT PAIR
xmtail tail vbp VDD VDD sg13_lv_pmos w=126u l=0.5u ng=9 as=26.04p ad=26.04p ps=143.7u pd=143.7u  ; 9x the diode, 180 uA
xmin1 TRIMN INP tail tail sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; gm/Id near 15 at 90 uA, minimum L for low input capacitance
xmin2 TRIMP INN tail tail sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; matched to xmin1

* FOLDING SINKS
xmsinkp TRIMP IBIAS VSS VSS sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; 10x unit, input plus cascode plus half the trim current
xmsinkn TRIMN IBIAS VSS VSS sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; matched to xmsinkp

* OUTPUT CASCODES
xmncp OUTP gnp TRIMP VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; L 0.5 um for low VGS under the booster output
xmncn OUTN gnn TRIMN VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; matched to xmncp
xmpcp OUTP gpp topp topp sg13_lv_pmos w=60u l=0.25u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; low density keeps VSG small for the booster
xmpcn OUTN gpn topn topn sg13_lv_pmos w=60u l=0.25u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; matched to xmpcp
xmptp topp CMCTL VDD VDD sg13_lv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  ; 95 uA at gm/Id near 12
xmptn topn CMCTL VDD VDD sg13_lv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  ; matched to xmptp
Cwire_outp OUTP VSS 20f  ; output route to the sampler and the ADC
Cwire_outn OUTN VSS 20f  ; output route to the sampler and the ADC

* NMOS CASCODE BOOSTER, OUTP SIDE
xmnfsp nlsp vbp VDD VDD sg13_lv_pmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 5 uA follower bias
xmnfrp nlrp vbp VDD VDD sg13_lv_pmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 5 uA follower bias
xmnfp VSS TRIMP nlsp nlsp sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts the folding node by one VSG for an NMOS pair
xmnfqp VSS vrn nlrp nlrp sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same shift on the reference
xmnbtp nbtp IBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 8 uA tail
xmnbip gnp nlsp nbtp VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for booster gain
xmnbrp nbmp nlrp nbtp VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to the input device
xmnbdp nbmp nbmp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load, long L for gain
xmnbop gnp nbmp VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched mirror output

* PMOS CASCODE BOOSTER, OUTP SIDE
xmpbtp pbtp IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA tail
xmpbip gpp topp pbtp pbtp sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; high VGS so the output can reach the cascode gate
xmpbrp pbmp vrp pbtp pbtp sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to the input device
xmpbdp pbmp pbmp VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; mirror load
xmpbop gpp pbmp VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; matched mirror output

* NMOS CASCODE BOOSTER, OUTN SIDE
xmnfsn nlsn vbp VDD VDD sg13_lv_pmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 5 uA follower bias
xmnfrn nlrn vbp VDD VDD sg13_lv_pmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  ; 5 uA follower bias
xmnfn VSS TRIMN nlsn nlsn sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; lifts the folding node by one VSG for an NMOS pair
xmnfqn VSS vrn nlrn nlrn sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same shift on the reference
xmnbtn nbtn IBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 8 uA tail
xmnbin gnn nlsn nbtn VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for booster gain
xmnbrn nbmn nlrn nbtn VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to the input device
xmnbdn nbmn nbmn VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load, long L for gain
xmnbon gnn nbmn VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched mirror output

* PMOS CASCODE BOOSTER, OUTN SIDE
xmpbtn pbtn IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA tail
xmpbin gpn topn pbtn pbtn sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; high VGS so the output can reach the cascode gate
xmpbrn pbmn vrp pbtn pbtn sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to the input device
xmpbdn pbmn pbmn VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; mirror load
xmpbon gpn pbmn VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; matched mirror output

* BOOSTER REFERENCES
xmrnsrc vrn vbp VDD VDD sg13_lv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  ; 10 uA
xrrn vrn VSS VSS rppd w=0.5u l=34.6u b=0  ; 0.18 V at 10 uA sets the sink VDS
xrrp VDD vrp VSS rppd w=0.5u l=34.6u b=0  ; 0.18 V at 10 uA sets the top VSD
xmrpd vcpr vcpr vrp VDD sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; cascode density at 10 uA
xmrps vcpr IBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 10 uA

* CMFB REFERENCE
xmrt xref vbref VDD VDD sg13_lv_pmos w=6.4u l=0.5u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  ; top device scaled by 1/10
xmrc vbref vcpr xref VDD sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; cascode scaled by 1/10
xmrs vbref IBIAS VSS VSS sg13_lv_nmos w=3.85u l=1u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u  ; 12.8 uA, a tenth of the top current and 11% more, which centres the held common mode within +-10 mV over the corners
xcbref vbref VSS cap_cmim w=10u l=10u  ; 150 fF holds vbref against the Cr charge

* TOP-PLATE COMMON MODE
xrcmi VDD cmis VSS rppd w=1u l=53.8u b=0  ; 0.28 V at 20 uA, equal to the tail headroom
xmcmi VCMI VCMI cmis cmis sg13_lv_pmos w=8.9u l=0.13u ng=2 as=3.026p ad=1.691p ps=19.16u pd=9.66u  ; input pair density at 20 uA
xmcmis VCMI IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 20 uA
xccmi VCMI VSS cap_cmim w=36.5u l=36.5u  ; 2 pF absorbs the top-plate charge on PH1

* SWITCHED-CAPACITOR CMFB
xcsp OUTP CMFB cap_cmim w=5.77u l=5.77u  ; 50 fF sense
xcsn OUTN CMFB cap_cmim w=5.77u l=5.77u  ; 50 fF sense
xcrp crpo crpc cap_cmim w=4.08u l=4.08u  ; 25 fF refresh
xcrn crno crnc cap_cmim w=4.08u l=4.08u  ; 25 fF refresh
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

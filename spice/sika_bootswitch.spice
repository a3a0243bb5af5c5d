.subckt sika_bootswitch VIN VOUT EN VDD VSS

* BOTTOM PLATE RESET
XMPB bottom_reset EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ fast rise starts the turn-off
XMNB reset_tail EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ ordinary pull-down behind the resistor
XRB bottom_reset reset_tail VSS rppd w=0.5u l=30u b=0                                              $ 16 kohm, with CRB about 400 ps
XCRB bottom_reset VSS cap_cmim w=4u l=4u                                                           $ 24 fF, stiff against clock coupling
XCRT reset_tail VSS cap_cmim w=2.6u l=2.6u                                                         $ 10 fF, absorbs the EN kick through MNB

* GATE ENABLE
XMPA slow_head EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ ordinary pull-up behind the resistor
XRA slow_head enb_slow VSS rppd w=0.5u l=22u b=0                                                   $ 12 kohm, with CA about 300 ps
XCA enb_slow VSS cap_cmim w=4u l=4u                                                                $ 24 fF, stiff against clock coupling
XCSH slow_head VSS cap_cmim w=2.6u l=2.6u                                                          $ 10 fF, absorbs the EN kick through MPA
XMNA enb_slow EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ fast fall starts the turn-on
XMPS1 slow_mid enb_slow VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ squares up the RC edge
XMNS1 slow_mid enb_slow VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares up the RC edge
XMPS2 slow_out slow_mid VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the output stage
XMNS2 slow_out slow_mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the output stage
XMPE enbuf slow_out VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ precharges the switch gate
XMNE enbuf slow_out VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ sinks the gate charge

* BOOST CAPACITOR
XCB bt bb cap_cmim w=24u l=24u                                                               $ 0.86 pF, boost of about 0.93 VDD
Cwire_bb bb VSS 15f                                                                          $ bottom plate and routing to substrate
XCBB bb VSS cap_cmim w=8u l=8u                                                               $ 96 fF, holds the bottom plate while the gate takes charge
XMN1 bb bottom_reset VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ slow enough for the gate to follow the plate down
XMP1 VDD g bt bt sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ refills the top plate within the hold phase

* GATE DRIVE
XMNC g VDD enbuf VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ discharges the gate in about 100 ps
XMPT g x bt bt sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          $ wide, so the gate lags the top plate by under 30 mV
XMPX x enbuf VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ turns MPT off before the gate discharge
XCX x VSS cap_cmim w=3.6u l=3.6u                                                             $ 19 fF, slows the charge sharing and damps kicks
XMNX2 x enbuf bb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ starts the turn-on
XMNX x g bb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ keeps the MPT gate at the bottom plate
XMNIN bi g bb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ connects the bottom plate to the input
XRIN VIN bi VSS rppd w=0.5u l=5.5u b=0                                                       $ 3 kohm, slows the gate lift so the plate can follow

* SWITCH
XMS VOUT g VIN VSS sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u    $ 30 ohm or less at ss_cold, plate on the narrow drain
.ends sika_bootswitch

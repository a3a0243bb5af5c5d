.subckt sika_bootswitch VIN VOUT EN VDD VSS

* INNER RAILS
* Every transistor sits between vh and vl or ground, so each one keeps about
* 0.1 V of margin below the supply for clock kicks and overshoots. The
* bleed is large against the boost recharge (5 uA at 20 MHz), so that vh
* hardly moves with the EN rate.
XRH VDD vh VSS rppd w=0.5u l=6u b=0                                                            $ 3.2 kohm, vh about 0.1 V under the supply, 15 mV lower at 40 MHz
XRM vh vl VSS rppd w=0.5u l=58u b=0                                                            $ 30 kohm, sets a bleed of about 33 uA
XRL vl VSS VSS rppd w=0.5u l=6u b=0                                                            $ 3.2 kohm, holds vl about 0.1 V over ground
XCH vh VSS cap_cmim w=26u l=26u                                                                $ 1 pF, carries the boost recharge
XCL vl VSS cap_cmim w=18u l=18u                                                                $ 0.5 pF, takes the input stage discharge

* BOTTOM PLATE RESET
XMPB rst EN vh vh sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u             $ fast rise starts the turn-off
XMNB reset_tail EN vl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ ordinary pull-down behind the resistor
XRB rst reset_tail VSS rppd w=0.5u l=30u b=0                                                   $ 16 kohm, releases the plate after the charge sharing

* GATE ENABLE
XMPA enb EN vh vh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ rises with the plate reset
XCA enb VSS cap_cmim w=2.6u l=2.6u                                                             $ 10 fF, absorbs the EN kick
XMNA enb EN vl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ fast fall starts the turn-on
XMPS1 en_early enb vh vh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ delay stage
XMNS1 en_early enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ delay stage
XMPS2 enb_late en_early vh vh sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rise slow enough to keep the kick on enbuf small
XMNS2 enb_late en_early VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the output stage
XMPE enbuf enb_late vh vh sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ precharges the switch gate
XMNE enbuf enb_late VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ sinks the gate charge, narrow for a small kick on enbuf

* BOOST CAPACITOR
XCB bt bb cap_cmim w=30u l=30u                                                                 $ 1.35 pF, boost of about 0.92 vh
XCBB bb VSS cap_cmim w=8u l=8u                                                                 $ 96 fF, holds the bottom plate while the gate takes charge
XMN1 bb rst VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          $ resets the plate in about 150 ps
XMP1 vh g bt bt sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ refills the top plate within the hold phase

* GATE DRIVE
XMNC g vh enbuf VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u          $ discharges the gate in about 100 ps
XMPT g x bt bt sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u             $ wide, so the gate follows the fast plate reset
XMPX x enbuf vh vh sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           $ turns MPT off against MNX
XCX x VSS cap_cmim w=3.6u l=3.6u                                                               $ 19 fF, damps kicks
XMNX2 x enbuf bb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ starts the turn-on
XMNX x g bb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ keeps the MPT gate at the bottom plate
XMNIN bi g bb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ connects the bottom plate to the input
XRIN VIN bi VSS rppd w=0.5u l=5.5u b=0                                                         $ 3 kohm, slows the gate lift so the plate can follow

* SWITCH
XMS VOUT g VIN VSS sg13_lv_nmos w=42u l=0.13u ng=6 as=10.08p ad=7.98p ps=58.88u pd=44.28u       $ 40 ohm or less at ss_cold, plate on the narrow drain
.ends sika_bootswitch

.subckt sika_clockgen CLK CAL PH1 PH1B PH1D PH1C PH2 PH2B STROBE VDD VSS ph1d_wn=0.8

* CLOCK INPUT
Xclkbp clkb CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the nmos for equal edges
Xclkbn clkb CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fans out to three gates
Xckd1p ckd1 clkb VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xckd1n ckd1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum drive, sets hold end
Xckd2p clkbd ckd1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xckd2n clkbd ckd1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum drive, sets hold end

* TRACK ENABLE
Xf2p ph2fbb PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xf2n ph2fbb PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ light load on the PH2 line
Xp1np1 p1n clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pull-up
Xp1np2 p1n ph2fbb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ parallel pull-up
Xp1nn1 p1n clkb p1ns VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ stacked pair, doubled
Xp1nn2 p1ns ph2fbb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ stacked pair, doubled
Xp1ap p1a p1n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ twice the nmos
Xp1an p1a p1n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives PH1B and both select gates
Xp1bp p1b p1a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ twice the nmos
Xp1bn p1b p1a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u  $ taper, fanout of three

* PH1 AND PH1B DRIVERS
Xph1p PH1 p1b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u  $ rise only needs 1 ns
Xph1n PH1 p1b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  $ sharp sampling edge into 0.3 pF
Xph1bp PH1B p1a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u  $ matched to the nmos
Xph1bn PH1B p1a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u  $ one stage early, sized slow to align with PH1

* DELAYED TRACK AND MODE SELECT
Xd1ap d1a PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xd1an d1a PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long gate sets PH1D lag
Xd1bp ph1dly d1a VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xd1bn ph1dly d1a VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long gate sets PH1D lag
Xdgp1 ph1dp modeb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ single pull-up, holds driver off
Xdgp2 dgps p1a VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ series pull-up, doubled
Xdgp3 ph1dp ph1dly dgps VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ series pull-up, doubled
Xdgn1 ph1dp p1a dgns VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, fast switch turn-on
Xdgn2 ph1dp ph1dly dgns VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, fast switch turn-on
Xdgn3 dgns modeb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, doubled
Xcgp1 ph1cp mode VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ single pull-up, holds driver off
Xcgp2 cgps p1a VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ series pull-up, doubled
Xcgp3 ph1cp ph1dly cgps VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ series pull-up, doubled
Xcgn1 ph1cp p1a cgns VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, fast switch turn-on
Xcgn2 ph1cp ph1dly cgns VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, fast switch turn-on
Xcgn3 cgns mode VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked, doubled

* PH1D AND PH1C DRIVERS
* ph1d_wn is the pull-down width in um. In sika_track at tt, 0.8 um gives a
* fall of 200 ps from 90% to 10% of VDD and 0.15 um gives 670 ps (doc/ph1d_sweep.txt).
Xph1dp PH1D ph1dp VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ rise into 0.1 pF
Xph1dn PH1D ph1dp VSS VSS sg13_lv_nmos w={ph1d_wn*1e-6} l=0.13u ng=1 as={ph1d_wn*0.34e-12} ad={ph1d_wn*0.34e-12} ps={2*(ph1d_wn+0.34)*1e-6} pd={2*(ph1d_wn+0.34)*1e-6}  $ sets the PH1D fall, 200 ps at 0.8 um
Xph1cp PH1C ph1cp VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ rise into 0.1 pF
Xph1cn PH1C ph1cp VSS VSS sg13_lv_nmos w={ph1d_wn*1e-6} l=0.13u ng=1 as={ph1d_wn*0.34e-12} ad={ph1d_wn*0.34e-12} ps={2*(ph1d_wn+0.34)*1e-6} pd={2*(ph1d_wn+0.34)*1e-6}  $ same fall as PH1D

* HOLD ENABLE
Xfdp fdb PH1D VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xfdn fdb PH1D VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long gate adds non-overlap
Xfcp fcb PH1C VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xfcn fcb PH1C VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long gate adds non-overlap
Xwp1 wend mode VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ parallel pull-up
Xwp2 wend strdb VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ parallel pull-up
Xwn1 wend mode wns VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair
Xwn2 wns strdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair
Xrp1 rendb clkbd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xrp2 rendb wend VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xrn1 rendb clkbd rns VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair
Xrn2 rns wend VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair
Xp2np1 p2n rendb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xp2np2 p2n fdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xp2np3 p2n fcb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xp2nn1 p2n rendb p2ns1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series, tripled
Xp2nn2 p2ns1 fdb p2ns2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series, tripled
Xp2nn3 p2ns2 fcb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three in series, tripled
Xp2ap p2a p2n VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ twice the nmos
Xp2an p2a p2n VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ drives latch clock and PH2B
Xp2bp p2b p2a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ twice the nmos
Xp2bn p2b p2a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ taper towards PH2 driver

* PH2 AND PH2B DRIVERS
Xph2p PH2 p2b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u  $ rise into 0.15 pF
Xph2n PH2 p2b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u  $ fall into 0.15 pF
Xph2bp PH2B p2a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ matched to the nmos
Xph2bn PH2B p2a VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ one stage early, sized slow to align

* STROBE
Xsbp1 sb clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xsbp2 sb mode VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ parallel pull-up
Xsbn1 sb clkb sbs VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pair, fast STROBE rise
Xsbn2 sbs mode VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pair, fast STROBE rise
Xstrp STROBE sb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ fast rise into 50 fF
Xstrn STROBE sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fall is not critical

* STROBE TO PH2 DELAY
Xe1p e1 sb VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, slow rise
Xe1n e1 sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fast reset
Xce1 e1 VSS cap_cmim w=4.3u l=4.3u  $ delay load, sets the strobe delay
Xe2p e2 e1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ fast reset
Xe2n e2 e1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, slow fall
Xce2 e2 VSS cap_cmim w=4.3u l=4.3u  $ delay load, sets the strobe delay
Xe3p e3 e2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xe3n e3 e2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ restores the slow edge
Xe4p strdb e3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the nmos
Xe4n strdb e3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ light load

* MODE LATCH
Xltn latch p2a CAL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ full-swing data, minimum size
Xltp latch p2b CAL VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ full-swing data, minimum size
Xlmbp modeb latch VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ twice the nmos
Xlmbn modeb latch VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ drives select gate and keeper
Xlmp mode modeb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the nmos
Xlmn mode modeb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fans out to three gates
Xlkp1 lkps modeb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
Xlkp2 latch p2a lkps VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
Xlkn1 latch p2b lkns VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
Xlkn2 lkns modeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper

* OUTPUT WIRING
Cwire_ph1 PH1 VSS 5f  $ 50 um to the cell edge
Cwire_ph1b PH1B VSS 5f  $ 50 um to the cell edge
Cwire_ph1d PH1D VSS 5f  $ 50 um to the cell edge
Cwire_ph1c PH1C VSS 5f  $ 50 um to the cell edge
Cwire_ph2 PH2 VSS 5f  $ 50 um to the cell edge
Cwire_ph2b PH2B VSS 5f  $ 50 um to the cell edge
Cwire_strobe STROBE VSS 5f  $ 50 um to the cell edge
.ends sika_clockgen

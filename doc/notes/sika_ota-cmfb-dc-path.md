# sika_ota: DC level of the CMFB node

The first cut gave CMFB its DC level with back-to-back diode-connected PMOS across each sense capacitor. Two problems showed up. The CMCTL gates leak about 130 pA at tt (the PMOS top devices have 64 um2 of thin oxide), which is far more than those teraohm paths can carry, so the leakage set CMFB and the .op with CMFB joined to CMCTL put the outputs at 0.18 V. The teraohm nodes also made the bench .op fail as soon as more than one OTA instance shared the matrix.

We replaced them with one long subthreshold PMOS (W/L 1/1000) from each output to CMFB, with its gate taken from a diode-connected PMOS at VCM biased at about 150 nA. The path is roughly a gigaohm, which is well conditioned for the solver and carries the gate leakage, yet it stays far above the 2 Mohm of the refresh capacitors at 20 MHz, so the switched-capacitor level still wins in operation. With CMFB joined to CMCTL the .op now converges in both phases with the output common mode at the CMCTL balance voltage (0.69 V at tt, 0.49 V at ss_cold) rather than at VCM. The refresh capacitors bring it to VCM within a few clock cycles.

The gigaohm held only while the output end of a leak device was its source. In operation CMFB sits above the outputs at the cold corners, and the diode's source has since moved from VCM to vbref (see the note "sika_ota: held common mode 75 mV high at ff_cold").

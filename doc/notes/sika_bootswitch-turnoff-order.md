# sika_bootswitch: turn-off order

## Problem

The first cut drove the gate pull-down (MNC) and the bottom-plate reset (MN1) from two plain inverters, so both started within one gate delay of each other. MNC then pulled its source to ground while the switch gate still sat at VIN plus the boost, and its drain-source voltage reached 1.77 VDD at tt. A cascode with a fixed gate only protects the device in steady state.

A second attempt reset the bottom plate hard (MN1 at 6 um) before the gate discharge. The gate then lagged the top plate by up to 0.4 V through MPT, and MNX and MNIN saw more than the supply from gate to bottom plate.

## Fix

We reset the bottom plate first and release the gate only after it has settled. The top plate and the gate then fall by VIN and sit near the boost voltage, which is below the supply, before MNC starts.

- EN drives MN1 through its own input stage (MPB, 3 um), so the plate reset starts at once.
- The gate enable (enbuf) falls three inverters after the plate reset starts. An RC delay was used at first, but it did not track the transistors and made the turn-off 1.1 ns long at ss_hot.
- MN1 is 10 um and MPT 14 um, so the plate falls in about 150 ps and the gate follows within about 0.1 V. The boost of about 0.9 vh leaves room for that lag.
- MNC (8 um) and MNE (12 um) then take the gate charge in about 100 ps, while MPX (6 um) turns MPT off against MNX.

From EN at half supply to the gate below the lowest signal level takes 0.33 ns at tt and 0.50 ns at ss_hot.

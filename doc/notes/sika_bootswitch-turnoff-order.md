# sika_bootswitch: turn-off order

## Problem

The first cut drove the gate pull-down (MNC, gate at VDD) and the bottom-plate reset (MN1) from two plain inverters, so both started within one gate delay of each other. MNC then pulled its source to ground while the switch gate still sat at VIN plus the boost, and its drain-source voltage reached 1.77 VDD at tt. A cascode with its gate at VDD only protects the device in steady state.

A second attempt reset the bottom plate hard (MN1 at 6 um) before the gate discharge. The gate then lagged the top plate by up to 0.4 V through MPT, and MNX and MNIN saw more than the supply from gate to bottom plate.

## Fix

We reset the bottom plate first and release the gate only after it has settled. The top plate and the gate then fall by VIN and sit near the boost voltage, which is below VDD, before MNC starts.

- EN drives MN1 through a fast pull-up, so the plate reset starts at once.
- The gate enable (enbuf) falls after an RC delay (RA with CA, about 300 ps) that is squared up by two inverters.
- MN1 is kept at 2 um and MPT is widened to 10 um, so the gate follows the top plate within 30 mV while the plate falls over about 300 ps.
- The boost is set to about 0.93 VDD with a 0.86 pF boost capacitor, which leaves some margin for that lag.

The price is a slower turn-off. From EN at half supply to the gate below the lowest signal level takes about 0.77 ns at tt and 1.2 ns at ss_cold.

# sika_bootswitch: TopMetal1 tab of the small MiM capacitors

## Problem

Each MiM's top plate leaves its capacitor in a TopMetal1 tab of the minimum width (1.64 um), placed a quarter of the capacitor's width right of its centre. On the 2.6 um capacitor on enb (XCA) the tab overhung the plate's TopMetal1 (2.2 um wide), and the step between the two failed TM1.a (minimum TopMetal1 width) in the kit's DRC deck.

## Fix

The tabs of XCA and XCX come down from the capacitor's middle, where they lie wholly within the top plate. Their bottom-plate tabs move to 1.3 um left of the centre to keep the Metal5 spacing to the top-plate landing pad.

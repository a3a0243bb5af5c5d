# Comparator decided against a 1 mV input

The first StrongARM cut drove its SR latch from x and y directly. With a 1 mV input at ss_cold it decided the wrong way. The NAND gates load x and y unequally depending on the decision they hold, so the last decision left an offset behind.

We put a minimum inverter on each of x and y and made the SR latch from NOR gates driven by those inverters. Both inverters sit in the same state during reset, so x and y see equal loads.

# Integration was too slow at ss_cold

The pair was first 30 um by 2 um. It kept the 60 um2 needed for matching but gave too little current at 1.08 V and -40 C, and the latch nodes took 1.39 ns to split by half a supply. At the same area, 80 um by 0.75 um split them in 0.99 ns with a 32 um tail, just within the 1 ns budget. A wider tail alone gained less than 0.1 ns, and narrower latch or reset devices gained nothing.

The second cut keeps the buffered NOR latch but puts a preamplifier ahead of the StrongARM, which relaxes the pair sizing (see sika_comparator-offset.md).

# Noise split by device does not add up

The noise bench was meant to print the OTA, switch, DAC and CMFB shares of the hold noise beside the total. ngspice 45 gives per-device figures with `noise ... pts_per_summary`, but with the kit's PSP devices (loaded through OSDI) they are not usable. In a tt run at 105 C the first comparator device took 2.7e12 V and every OTA device showed nearly nothing, while the total was 270 uV and agreed with the integrated output spectrum within 3%.

We print the total from .noise and the sampled kT/C term, and leave the split out. It stands in the pending list until a split that adds up to the total is made, for example by removing one group's noise at a time.

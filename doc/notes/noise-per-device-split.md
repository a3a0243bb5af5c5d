# Noise split by device does not add up

The noise bench was meant to print the OTA, switch, DAC and CMFB shares of the hold noise beside the total. ngspice 45 gives per-device figures with `noise ... pts_per_summary`, but with the kit's PSP devices (loaded through OSDI) they are not usable. In a tt run at 105 C the first comparator device took 2.7e12 V and every OTA device showed nearly nothing, while the total was 270 uV and agreed with the integrated output spectrum within 3%.

Fix: the bench now takes each group's share as the noise that goes when the group's devices are made quiet, sqrt(hold^2 - without^2), and prints what no group holds as the remainder. tcl/noise_groups.tcl writes the quiet lists from the hold bench and the cells: `altermod` on each device's own model card (ngspice gives every instance of a kit MOS its own copy, such as `xota.xmin1:sg13g2_lv_pmos_psp`) sets PSP's thermal factor and flicker coefficients to zero, and `alter` turns off each rppd's `sw_noise`. `reset` brings the noise back before the next group.

Two traps were met on the way. `altermod` takes one parameter a command and ignores the rest with only a warning, so a first list that set all eight in one line turned off the thermal noise alone and left a 1/f remainder of 95 uV. And it only warns at an unknown model, so the noise post fails on any such line in the log. The shares add up to the hold noise by construction; the remainder (comparator, gate and junction shot noise) is 14 to 45 uV of the 314 to 320 uV hold noise over the three 105 C corners (scratch runs of `signoff sim` on 2026-12-24).

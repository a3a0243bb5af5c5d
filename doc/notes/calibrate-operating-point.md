# calibrate: operating point lost at ss_cold

In the first CI run with the extracted OTA (a clean clone of commit 00dbdaa, 2026-12-24) the calibrate run of mismatch sample 4 at ss_cold stopped at its operating point ("Transient op failed, timestep too small"), so the offset row had no figure for it. The same deck converged with a .nodeset of OUTP and OUTN at VDD/2, while raising the Newton iteration limit to 500 did not help. The bench now sets that nodeset, as the hold benches already did.

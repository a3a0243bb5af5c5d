# Loop bench: no operating point at ss_cold

The first whole CI run (2026-12-24) gave no figure for hold_loop_pm and cmfb_loop_pm at ss_cold. At -40 C and 1.08 V, dynamic and true gmin stepping and source stepping all failed on the held circuit of the hold bench, and the transient fallback settled with the OTA unbiased: a DC gain of -1.9 dB, no unity-gain crossing, and no start at all for the DC sweep of the swing gain.

Fix: the hold bench sets `.nodeset` on both outputs at VDD/2, the level where its servo holds their common mode. From there .op converges at ss_cold, and a `signoff sim` of loop at ss_cold gives 68.1 degrees for the hold loop, 76.1 for the CMFB loop, 63.7 dB at VCM and 59.2 dB at the swing ends. The noise bench, which shares the hold bench, gives the same figures at tt as before to five digits.

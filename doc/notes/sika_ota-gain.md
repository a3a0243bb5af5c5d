# sika_ota: cascode booster gain

The first cut boosted the output cascodes with plain five-transistor amplifiers, using minimum-length input devices so their VSG or VGS was high enough for the output to reach the cascode gate. Those input devices have an intrinsic gain near 6 at the 0.2 V they see, so each booster gave only about 5.5. The NMOS side then set the output resistance near 0.76 Mohm and the DC gain at tt came out at 59.3 dB, short of 62 dB.

We now lift the folding node and the sink reference (vrn) by one PMOS source follower each and feed an NMOS pair with a long-L PMOS mirror load. The pair sits at a comfortable VDS, the booster gain is near 20 and the gain at tt is 64.1 dB at VCM and 61.1 dB at VCM +-0.2 V. The PMOS-side boosters still use the short-L NMOS pair and are the next place to gain margin, because at ss_hot the gain falls to 59.6 dB and 50.7 dB at the swing ends.

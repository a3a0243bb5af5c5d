# Normal-mode current after EN falls

When EN falls, the input switches open and the first preamplifier design left the pair's gates floating near VDD/2. With the tail off, the pair kept conducting in subthreshold while its source node charged, so the supply current fell only as 1/t and was still 50 nA at ss_cold 130 ns after EN fell. We clamp both gates to VSS with minimum NMOS devices driven by the local complement of EN. They sit behind the switches, so they add nothing to the load on the track-and-hold outputs.

A second slow component remains. The preamplifier outputs rise to VDD when its tail turns off, and the StrongARM pair then charges its own floating tail node by subthreshold current. The current settles to leakage within about 2 us (10 nA at tt), so the block bench takes the normal-mode current 1.7 us after EN falls.

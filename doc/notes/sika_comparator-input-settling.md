# Slow settling behind the input switches

The preamplifier pair (two times 384 um2) loads each input switch with about 1.7 pF while EN is high. With 8 um by 1 um transmission gates, a 10 mV differential step took 15 ns at ss_cold to settle to 0.1 mV at the pair's gates. Widening the gates to 12 um only brought this down to 12 ns.

The waveform showed a fast edge followed by a slow tail with the time constant of the preamplifier output (about 4 ns with 26 kohm loads). The drains slew by the amplified step, and their overlap capacitance (about 53 fF per device) feeds a current back through the switch resistance. At ss_cold the PMOS of each gate is almost off near mid-rail, so the switch resistance is the NMOS alone (about 0.9 kohm at 12 um by 1 um).

We halved the load resistance and doubled the tail current, which shortens the tail, and moved the switches to 14 um by 0.75 um, which lowers their resistance at the same off-state load. The step now settles in 10.6 ns at ss_cold, and the preamplifier output, referred to the input, in 14.7 ns. The off-state load stays near 23 fF on each input.

Note that the residual error of a step that starts from zero has the sign of the step, so it scales the input without changing the decision.

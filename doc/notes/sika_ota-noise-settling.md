# sika_ota: noise and settling still over budget

The closed-loop output noise (differential, 1 kHz to 10 GHz) is 247 uV at tt and 296 uV at ss_hot against 170 uV. The spectrum is flat near 15 nV/rtHz up to the loop bandwidth, so flicker noise is not the cause. The boosters and the low output resistance of the folding devices are. Each booster holds its folding or top node to its own input noise, and that voltage drives a noise current through the sink and top-device output conductance (0.15 mS and 0.14 mS), which is of the same size as the input-pair noise current. Raising booster current, longer sinks and top devices, or a larger input gm are the candidates, and none has been tried yet.

The 0.4 V step reaches 0.1% in 27 ns at tt and 26 ns at ss_hot against 20 ns. The bench injects the step through the input parasitic, so it starts with a 0.18 V feedthrough kick and slews for about 6 ns, which is longer than in the real flip-around. After that a slow tail of about 0.7 mV decays over tens of nanoseconds, which is the usual signature of a booster doublet. The PMOS-side booster (short-L NMOS pair, PMOS mirror) is the slower of the two and should be checked first.

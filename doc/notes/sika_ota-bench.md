# sika_ota: block bench convergence

Three traps came up while building the block bench, and each one is worked around in the deck.

- Inductors of 1e12 H and coupling capacitors of 1 F, used to break the loops in AC, stop the transient solver at the first time step. The step response scales them to 1 mH and 1 nF before `tran` and restores them afterwards.
- A 1e12 ohm DC path to an OTA input is not usable, because the gate leakage of the input pair (about 18 pA at tt) drops 18 mV across it and shifts the whole operating point. The closed-loop instance uses 1 Gohm.
- A cold .op with the differential servo set to a swing end does not converge. The swing-end gain therefore comes from a DC sweep of the servo target from zero, where each point starts from the last one, and the gain is the derivative of output over input along the sweep. At the centre it agrees with the AC result within 0.1 dB.

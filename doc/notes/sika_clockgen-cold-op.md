# Operating point fails at -40 C

With reltol=1e-4 the operating point of the clock generator bench failed at -40 C for both ss and tt models (every node went to NaN after gmin and source stepping). The same deck converged at -30 C and above, and a single inverter converged at -40 C, so the failure is a numerical trap rather than a circuit fault.

The bench therefore uses the default reltol of 1e-3 with gear integration and a 10 ps step limit. At tt every printed delay agreed with the reltol=1e-4 run to within 0.5 ps. The bench also prints sim_ok = 0 and stops when no transient was produced, because a failed run would otherwise print the initial accumulator values as results.

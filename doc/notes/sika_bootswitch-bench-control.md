# sika_bootswitch: bench control traps

The block bench reruns the same netlist three times with `alterparam` and `reset`. Two ngspice traps gave wrong figures without an error message.

- `if $run eq steps` compares against a vector named `steps`. That vector does not exist, so the test is false and the else branch ran. The bench now keeps its pass counter in a `set` variable and compares `$pass` with a number.
- A vector made with `let` belongs to the plot that was current at the time. After the next `tran` it can no longer be found, so a counter kept in a vector silently stopped counting. Values that must survive a `tran` are kept as `set` variables or recomputed from the new plot.

The device stress is the largest of |Vgs|, |Vgd| and |Vds| of every transistor of both copies, divided by the supply. It is worked out from node voltages in the control section, so the list of transistors in the bench must be kept in step with the cell. A node that no longer exists makes its `let` fail with only a log message, and the previous value is compared again, so a stale list under-reports the stress.

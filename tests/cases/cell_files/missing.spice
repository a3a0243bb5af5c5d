* a hand-written netlist for tests/block.test
.subckt missing a b
r1 a b 1k
.ends

* a hand-written netlist for tests/block.test
.subckt plain a b
r1 a b 1k
.ends

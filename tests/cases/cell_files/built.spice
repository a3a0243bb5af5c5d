* a hand-written netlist for tests/block.test
.subckt built a b
r1 a b 1k
.ends

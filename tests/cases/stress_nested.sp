stress test: node names of nested subcircuits

* Each stage divides its input, with an inner node of its own
.subckt half a b
R1 a mid 1k
R2 mid b 1k
.ends half

.subckt stage in out
X1 in inner half
X2 inner out half
Rload out 0 2k
.ends stage

* A 1 V pulse that peaks at 10 ns and is back to 0 V by 30 ns
V1 top 0 pwl(0 0 10n 1 20n 1 30n 0)
XA top mid stage
XB mid 0 stage

.control
set filetype=binary
tran 0.1n 40n
write stress_nested.raw
.endc
.end

stress test: rated devices on the nodes of stress_nested.sp

.subckt half a b
XC a mid cap_cmim w=10u l=10u
XQ a mid b 0 npn13G2 Nx=1
.ends half

.subckt stage in out
X1 in inner half
X2 inner out half
XM out inner in 0 sg13_lv_nmos w=1u l=0.13u
+ ng=1
.ends stage

XA top mid stage
XB mid 0 stage
* a resistor and an unrated kit cell are not counted
R1 top 0 1k
XINV top mid vcc 0 sg13g2_inv_1
.end

* Lumped coil, Q 15 at 79 GHz

* ladder = 0: fixed series loss R = 2 pi 79 GHz L / 15
* ladder = 1: L1 + (L2 || R2), whose loss rises about as the square root of
*   frequency. The rung corner puts w L2 / R2 = sqrt(3) at 79 GHz, where the
*   local slope of Re(Z) is exactly one half.
* Both variants have the same reactance and the same Q at 79 GHz.
.subckt coil a b params: l=100p ladder=0
.param w0 = {2*3.14159265358979*79e9}
.param rfix = {w0*l/15}
.param r2 = {w0*l/11.25}
.param l2 = {1.7320508*r2/w0}
* Short the rung with 1 mohm in the fixed variant. A femtohenry rung would
* leave a 1 fs time constant that stalls the transient at the first edge.
Ll1 a m {l - ladder*l2/4}
Ll2 m n {l2}
Rr2 m n {ladder*r2 + (1-ladder)*1e-3}
Rs n b {(1-ladder)*rfix + ladder*1e-3}
.ends coil

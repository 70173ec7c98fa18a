rostra-lna gain-step switch impedance

* GS high and low, each held for its own copies of the cell
VGSH gsh 0 {vdd}
VGSL gsl 0 0

* switches closed: each drain driven alone, the others grounded
VON2 on2 0 dc 0 ac 1
XON2 on2 0 0 gsh 0 lna_step
VON3 on3 0 dc 0 ac 1
XON3 0 on3 0 gsh 0 lna_step
VON4 on4 0 dc 0 ac 1
XON4 0 0 on4 gsh 0 lna_step

* switches open
VOFF2 off2 0 dc 0 ac 1
XOFF2 off2 0 0 gsl 0 lna_step
VOFF3 off3 0 dc 0 ac 1
XOFF3 0 off3 0 gsl 0 lna_step
VOFF4 off4 0 dc 0 ac 1
XOFF4 0 0 off4 gsl 0 lna_step

.control
set num_threads=1
ac lin 1 79e9 79e9

* Take each drain's impedance with GS high
let ron_d2_ohm = real(1 / (-i(VON2)))
let ron_d3_ohm = real(1 / (-i(VON3)))
let ron_d4_ohm = real(1 / (-i(VON4)))

* Take each drain's capacitance with GS low
let omega = 2 * pi * 79e9
let coff_d2_ff = imag(-i(VOFF2)) / omega * 1e15
let coff_d3_ff = imag(-i(VOFF3)) / omega * 1e15
let coff_d4_ff = imag(-i(VOFF4)) / omega * 1e15
let coff = vector(3)
let coff[0] = coff_d2_ff
let coff[1] = coff_d3_ff
let coff[2] = coff_d4_ff
let coff_ff = vecmax(coff)

print ron_d2_ohm ron_d3_ohm ron_d4_ohm
print coff_d2_ff coff_d3_ff coff_d4_ff
print coff_ff
.endc
.end

Resonator branch of ideal elements, filter bench

.subckt lna_filter TOP LA LB VSS
RS TOP LA 224
CF LB VSS 100f
RP LB VSS 1k
CTOP TOP VSS 1f
CLA LA VSS 2f
.ends lna_filter

.subckt coil a b params: l=90p
L1 a m {l}
R1 m b 2.98
.ends coil

.param lf=90p

* branch driven at TOP through a 50 ohm port
V1 top 0 dc 0 ac 1 portnum 1 z0 50
XDUT top la lb 0 lna_filter
XLF la lb coil l={lf}

* a second copy of the cell for its element values
VRS mtop 0 dc 0.1
VLA mla 0 dc 0
VRP mlb 0 dc 0.1 ac 1
XVAL mtop mla mlb 0 lna_filter

* two more copies for the terminal capacitance at TOP and at LA, each
* driven alone with the other terminals grounded
VCT ctop 0 dc 0 ac 1
XCTOP ctop 0 0 0 lna_filter
VCA cla 0 dc 0 ac 1
XCLA 0 cla 0 0 lna_filter

* a second coil on port 2 for its own L and RL
V2 mcoil 0 dc 0 ac 0 portnum 2 z0 50
XLM mcoil 0 coil l={lf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write DC currents of the element copy
dc VRS 0.1 0.1 0.1
let series_volts = v(mtop)
let series_amps = -i(VRS)
let parallel_volts = v(mlb)
let parallel_amps = -i(VRP)
wrdata filter_dc.txt series_volts series_amps parallel_volts parallel_amps

* write the admittance at LB, TOP and LA
ac lin 1 1e9 1e9
let lb_re = real(-i(VRP))
let lb_im = imag(-i(VRP))
let top_im = imag(-i(VCT))
let la_im = imag(-i(VCA))
wrdata filter_ac.txt lb_re lb_im top_im la_im

* write S11 of the branch and S22 of the coil
sp lin 25 55e9 79e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata filter_sp.txt s11_re s11_im s22_re s22_im
.endc
.end

rostra-lna wake-up from the sequencer

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/lna_ctrl_cosim.sp

* Icarus opens the compiled logic relative to the run folder, and ngspice
* folds this line to lower case, so the path climbs from the run folder
* instead of naming the project root.
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]

* supply and bench reference
VCC vcc 0 {vdd}
IREF 0 iref 2.4m

* 100 MHz clock, reset and frame enable through 50 ohm with 50 ps edges
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 12n 0 12.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 35.5n 0 35.55n {vdd})
REN ens en 50

XCTRL clk rst_n en pd fc ready vcc 0 lna_ctrl_cosim
XDUT rfin rfout vcc 0 iref pd fc rostra_lna
RSRC rfin 0 50
RLOAD rfout 0 50

* twin held awake: its DC operating point gives each final current
VCCX vccx 0 {vdd}
IREFX 0 irefx 2.4m
VPDX pdx 0 0
VFCX fcx 0 0
XREF rfinx rfoutx vccx 0 irefx pdx fcx rostra_lna
RSRCX rfinx 0 50
RLOADX rfoutx 0 50

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 260n 0 50p

* collector currents from the drop across each collector coil's loss
let ic1 = (v(vcc) - v(xdut.xs1.xs.xlc.n)) / @r.xdut.xs1.xs.xlc.rs[resistance]
let ic2 = (v(vcc) - v(xdut.xs2.xs.xlc.n)) / @r.xdut.xs2.xs.xlc.rs[resistance]
let ic3 = (v(vcc) - v(xdut.xs3.xs.xlc.n)) / @r.xdut.xs3.xs.xlc.rs[resistance]
let ic4 = (v(vcc) - v(xdut.xs4.xs.xlc.n)) / @r.xdut.xs4.xs.xlc.rs[resistance]
let icf1 = (v(vccx) - v(xref.xs1.xs.xlc.n)) / @r.xref.xs1.xs.xlc.rs[resistance]
let icf2 = (v(vccx) - v(xref.xs2.xs.xlc.n)) / @r.xref.xs2.xs.xlc.rs[resistance]
let icf3 = (v(vccx) - v(xref.xs3.xs.xlc.n)) / @r.xref.xs3.xs.xlc.rs[resistance]
let icf4 = (v(vccx) - v(xref.xs4.xs.xlc.n)) / @r.xref.xs4.xs.xlc.rs[resistance]
let vm = v(iref)
let vmf = v(irefx)
let en = v(en)
wrdata wake.txt en ic1 ic2 ic3 ic4 icf1 icf2 icf3 icf4 vm vmf

* power once awake: supply and reference, over the last 10 ns
let pwr = -i(VCC) * v(vcc) + 2.4m * v(iref)
meas tran pavg avg pwr from=250n to=260n
let power_mw = pavg * 1e3
print power_mw
.endc
.end

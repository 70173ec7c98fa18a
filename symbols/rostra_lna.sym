v {xschem version=3.4.7 file_version=1.2
* rostra-lna single channel
* The symbol has no schematic. spice_primitive keeps xschem from writing an
* empty .subckt for it, which ngspice would take if it came first in a deck.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -140 -60 140 -60 140 60 -140 60 -140 -60 {}
L 4 -160 0 -140 0 {}
L 4 140 0 160 0 {}
L 4 0 -80 0 -60 {}
L 4 -100 60 -100 80 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 80 60 80 80 {}
L 4 140 40 160 40 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=RFIN dir=in sim_pinnumber=1}
B 5 157.5 -2.5 162.5 2.5 {name=RFOUT dir=out sim_pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=3}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
B 5 -42.5 77.5 -37.5 82.5 {name=IREF dir=in sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=PD dir=in sim_pinnumber=6}
B 5 37.5 77.5 42.5 82.5 {name=FC dir=in sim_pinnumber=7}
B 5 77.5 77.5 82.5 82.5 {name=GS dir=in sim_pinnumber=8}
B 5 157.5 37.5 162.5 42.5 {name=SAT dir=out sim_pinnumber=9}
T {@symname} 0 -25 0 0 0.4 0.4 {hcenter=true}
T {@name} -140 -80 0 0 0.3 0.3 {}
T {RFIN} -135 -7 0 0 0.2 0.2 {}
T {RFOUT} 135 -7 0 1 0.2 0.2 {}
T {VCC} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} -100 40 0 0 0.2 0.2 {hcenter=true}
T {IREF} -40 40 0 0 0.2 0.2 {hcenter=true}
T {PD} 0 40 0 0 0.2 0.2 {hcenter=true}
T {FC} 40 40 0 0 0.2 0.2 {hcenter=true}
T {GS} 80 40 0 0 0.2 0.2 {hcenter=true}
T {SAT} 135 33 0 1 0.2 0.2 {}

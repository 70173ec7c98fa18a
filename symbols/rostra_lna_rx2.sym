v {xschem version=3.4.7 file_version=1.2
* rostra-lna two channels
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
P 4 5 -200 -80 200 -80 200 80 -200 80 -200 -80 {}
L 4 -220 -40 -200 -40 {}
L 4 200 -40 220 -40 {}
L 4 -220 40 -200 40 {}
L 4 200 40 220 40 {}
L 4 0 -100 0 -80 {}
L 4 -160 80 -160 100 {}
L 4 -120 80 -120 100 {}
L 4 -80 80 -80 100 {}
L 4 -40 80 -40 100 {}
L 4 0 80 0 100 {}
L 4 40 80 40 100 {}
L 4 80 80 80 100 {}
L 4 120 80 120 100 {}
L 4 160 80 160 100 {}
L 4 200 -60 220 -60 {}
L 4 200 60 220 60 {}
B 5 -222.5 -42.5 -217.5 -37.5 {name=RFIN1 dir=in sim_pinnumber=1}
B 5 217.5 -42.5 222.5 -37.5 {name=RFOUT1 dir=out sim_pinnumber=2}
B 5 -222.5 37.5 -217.5 42.5 {name=RFIN2 dir=in sim_pinnumber=3}
B 5 217.5 37.5 222.5 42.5 {name=RFOUT2 dir=out sim_pinnumber=4}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout sim_pinnumber=5}
B 5 -162.5 97.5 -157.5 102.5 {name=VSS dir=inout sim_pinnumber=6}
B 5 -122.5 97.5 -117.5 102.5 {name=IREF1 dir=in sim_pinnumber=7}
B 5 -82.5 97.5 -77.5 102.5 {name=IREF2 dir=in sim_pinnumber=8}
B 5 -42.5 97.5 -37.5 102.5 {name=PD1 dir=in sim_pinnumber=9}
B 5 -2.5 97.5 2.5 102.5 {name=PD2 dir=in sim_pinnumber=10}
B 5 37.5 97.5 42.5 102.5 {name=FC1 dir=in sim_pinnumber=11}
B 5 77.5 97.5 82.5 102.5 {name=FC2 dir=in sim_pinnumber=12}
B 5 117.5 97.5 122.5 102.5 {name=GS1 dir=in sim_pinnumber=13}
B 5 157.5 97.5 162.5 102.5 {name=GS2 dir=in sim_pinnumber=14}
B 5 217.5 -62.5 222.5 -57.5 {name=SAT1 dir=out sim_pinnumber=15}
B 5 217.5 57.5 222.5 62.5 {name=SAT2 dir=out sim_pinnumber=16}
T {@symname} 0 -25 0 0 0.4 0.4 {hcenter=true}
T {@name} -200 -100 0 0 0.3 0.3 {}
T {RFIN1} -195 -47 0 0 0.2 0.2 {}
T {RFOUT1} 195 -47 0 1 0.2 0.2 {}
T {RFIN2} -195 33 0 0 0.2 0.2 {}
T {RFOUT2} 195 33 0 1 0.2 0.2 {}
T {VCC} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} -160 60 0 0 0.2 0.2 {hcenter=true}
T {IREF1} -120 60 0 0 0.2 0.2 {hcenter=true}
T {IREF2} -80 60 0 0 0.2 0.2 {hcenter=true}
T {PD1} -40 60 0 0 0.2 0.2 {hcenter=true}
T {PD2} 0 60 0 0 0.2 0.2 {hcenter=true}
T {FC1} 40 60 0 0 0.2 0.2 {hcenter=true}
T {FC2} 80 60 0 0 0.2 0.2 {hcenter=true}
T {GS1} 120 60 0 0 0.2 0.2 {hcenter=true}
T {GS2} 160 60 0 0 0.2 0.2 {hcenter=true}
T {SAT1} 195 -67 0 1 0.2 0.2 {}
T {SAT2} 195 53 0 1 0.2 0.2 {}

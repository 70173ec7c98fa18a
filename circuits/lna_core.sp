* rostra-lna active core

* Every HBT is a whole npn13G2 unit (Nx = 1) at about 1.2 mA, repeated as
* instances, because only the kit's fixed npn13G2 cell is drawn and no m= is
* used on subcircuits. Stage k carries Nk units and the master mirror M = 2.
.subckt lna_core C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 F1 F2 F3 F4 VCC VSS IREF PD FC

* stage 1, four units
XQ1a C1 B1 E1 VSS npn13G2 Nx=1
XQ1b C1 B1 E1 VSS npn13G2 Nx=1
XQ1c C1 B1 E1 VSS npn13G2 Nx=1
XQ1d C1 B1 E1 VSS npn13G2 Nx=1

* stage 2, four units
XQ2a C2 B2 E2 VSS npn13G2 Nx=1
XQ2b C2 B2 E2 VSS npn13G2 Nx=1
XQ2c C2 B2 E2 VSS npn13G2 Nx=1
XQ2d C2 B2 E2 VSS npn13G2 Nx=1

* stage 3, four units
XQ3a C3 B3 E3 VSS npn13G2 Nx=1
XQ3b C3 B3 E3 VSS npn13G2 Nx=1
XQ3c C3 B3 E3 VSS npn13G2 Nx=1
XQ3d C3 B3 E3 VSS npn13G2 Nx=1

* stage 4, four units
XQ4a C4 B4 E4 VSS npn13G2 Nx=1
XQ4b C4 B4 E4 VSS npn13G2 Nx=1
XQ4c C4 B4 E4 VSS npn13G2 Nx=1
XQ4d C4 B4 E4 VSS npn13G2 Nx=1

* master mirror, two units diode-connected through RBM
* 2 RBM = 4 (RBk + stabilising rppd) = 2400 ohm
XQMa IREF BM VSS VSS npn13G2 Nx=1
XQMb IREF BM VSS VSS npn13G2 Nx=1
XRBM IREF BM VSS rppd w=1u l=4.4u
XCM IREF VSS cap_cmim w=50u l=50u

* feed resistors, rppd at w = 1 um (R = 70 + 257 l ohm)
* Each RBk plus its stage's stabilising rppd makes 600 ohm, so every stage
* sees the same base drop (about 6 mV at 10 uA) as QM does across RBM.
XRB1 IREF F1 VSS rppd w=1u l=1.42u
* RB2 is the kit's shortest legal rppd (Rppd.a), which puts stage 2 at
* 611 ohm, a 0.1 mV larger base drop than the others
XRB2 IREF F2 VSS rppd w=1u l=0.5u
XRB3 IREF F3 VSS rppd w=1u l=1.77u
XRB4 IREF F4 VSS rppd w=1u l=1.77u

* base bypass, eight plates each
* Small plates in parallel keep the plate and feed inductance (about 14 pH a
* plate) low, so each bypass is series-resonant near 85 GHz and stays an RF
* ground for its shunt coil at 55 and 79 GHz.
XCB1a F1 VSS cap_cmim w=12.7u l=12.7u
XCB1b F1 VSS cap_cmim w=12.7u l=12.7u
XCB1c F1 VSS cap_cmim w=12.7u l=12.7u
XCB1d F1 VSS cap_cmim w=12.7u l=12.7u
XCB1e F1 VSS cap_cmim w=12.7u l=12.7u
XCB1f F1 VSS cap_cmim w=12.7u l=12.7u
XCB1g F1 VSS cap_cmim w=12.7u l=12.7u
XCB1h F1 VSS cap_cmim w=12.7u l=12.7u

XCB2a F2 VSS cap_cmim w=12.7u l=12.7u
XCB2b F2 VSS cap_cmim w=12.7u l=12.7u
XCB2c F2 VSS cap_cmim w=12.7u l=12.7u
XCB2d F2 VSS cap_cmim w=12.7u l=12.7u
XCB2e F2 VSS cap_cmim w=12.7u l=12.7u
XCB2f F2 VSS cap_cmim w=12.7u l=12.7u
XCB2g F2 VSS cap_cmim w=12.7u l=12.7u
XCB2h F2 VSS cap_cmim w=12.7u l=12.7u

XCB3a F3 VSS cap_cmim w=12.7u l=12.7u
XCB3b F3 VSS cap_cmim w=12.7u l=12.7u
XCB3c F3 VSS cap_cmim w=12.7u l=12.7u
XCB3d F3 VSS cap_cmim w=12.7u l=12.7u
XCB3e F3 VSS cap_cmim w=12.7u l=12.7u
XCB3f F3 VSS cap_cmim w=12.7u l=12.7u
XCB3g F3 VSS cap_cmim w=12.7u l=12.7u
XCB3h F3 VSS cap_cmim w=12.7u l=12.7u

XCB4a F4 VSS cap_cmim w=12.7u l=12.7u
XCB4b F4 VSS cap_cmim w=12.7u l=12.7u
XCB4c F4 VSS cap_cmim w=12.7u l=12.7u
XCB4d F4 VSS cap_cmim w=12.7u l=12.7u
XCB4e F4 VSS cap_cmim w=12.7u l=12.7u
XCB4f F4 VSS cap_cmim w=12.7u l=12.7u
XCB4g F4 VSS cap_cmim w=12.7u l=12.7u
XCB4h F4 VSS cap_cmim w=12.7u l=12.7u

* Junction areas and perimeters of the switches are those of the drawn cell.

* power-down switch: sinks 2.4 mA of IREF with the node at most 0.35 V (slow_hot), which keeps every unit off
XMPD IREF PD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9e-12 as=2.65e-12 pd=11.5u ps=17.1u

* fast-charge switches across RB1 to RB4, on while FC is high
XMFC1 F1 FCB IREF VCC sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76e-12 as=1.36e-12 pd=4.76u ps=9.36u
XMFC2 F2 FCB IREF VCC sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76e-12 as=1.36e-12 pd=4.76u ps=9.36u
XMFC3 F3 FCB IREF VCC sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76e-12 as=1.36e-12 pd=4.76u ps=9.36u
XMFC4 F4 FCB IREF VCC sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76e-12 as=1.36e-12 pd=4.76u ps=9.36u

* FC inverter
XMFN FCB FC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
XMFP FCB FC VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u

.ends lna_core

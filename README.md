# rostra-lna

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver, on IHP SG13G2 at 1.2 V. It is transistor-level IP: four common-emitter npn13G2 stages with lumped coils and cap_cmim matching, an interstage resonator that rejects the strong 55 GHz gain of the chain, current-mirror bias with power-down and fast-charge, a gain-step mode for close-in targets, an overload detector at the output that lets the sequencer take the low-gain mode by itself, and a small wake sequencer in SystemVerilog that duty-cycles the chain between chirp frames. A two-channel variant, rostra_lna_rx2, puts two such channels on one supply and one ground for a MIMO receiver, with its two active cores drawn as one cell.

```
           F1            F2            F3                           F4
           |             |             |                            |
RFIN-+-CIN-+-LB1..Q1-LC1-CS1-+-LB2..Q2-LC2-CS2-+-LB3..Q3-LC3-CS3-+--CR--+-LB4..Q4-LC4-CS4-+-LOS--RFOUT
     |     N1    |       N2       |      N3       |     N4  |      N4B      |       N5 |
     LESD       LE1              LE2             LE3     resonator         LE4        LO to (CO || RO)
  to VSS                                             RS-LF-(CF || RP) to VSS

LC1..LC4 return to D1..D4: VCC --RDk-- Dk, CDk from Dk to VSS

IREF --> master mirror QM (2 units) --RB1..RB4--> F1..F4 (bypass CB1..CB4)
en, clk, rst_n, ch1_en, ch2_en, gs_req, auto_gs --> lna_ctrl (clock gated) --> kit buffers --> pd1, fc1, gs1 to PD, FC, GS
GS --> lna_step: NMOS shunts to VSS at N2 and N3 (behind CG2, CG3) and at N4
RFOUT --> lna_detect (threshold set by GS, off with PD) --> SAT --> lna_ctrl sat1 --> ovl1 and the next frame's gain
```

Each stage has four npn13G2 units at about 1.2 mA, an emitter coil, a collector coil to its own decoupled supply node and a series coupling cap. Its input is a shunt coil from the base-side node to the bias feed node Fk, whose bypass cap is the coil's RF ground, and an R-C stabilising pair (rppd across cap_cmim) in series with the base. The interstage networks are high-pass pi sections. Each collector coil returns to a node Dk that is grounded by about 2 pF of cap_cmim plates and fed from VCC through 10 ohm of rsil, so the chain is stable on a real supply feed and the stages share no RF path. The resonator (RS, coil LF, CF with RP) hangs between the third stage's coupling cap and a second series cap, so that it carries no bias current, and takes 13 dB or more off the 55 GHz gain. Stage 2's emitter coil trades gain for input P1dB, and stage 3's holds its own two-port stable. With GS high, NMOS shunts at N2, N3 and N4 drop the gain by 16 to 25 dB over the corners for close-in targets, and raise the input P1dB by as much. A cascade model in scikit-rf, built from each section's simulation at the same corner and the resonator's closed form, agrees with the transistors within 0.03 dB in both modes, and the sequencer is routed by the stock OpenROAD flow. lna_core, lna_filter and lna_step are drawn by short layout scripts from the kit's device generators and simulated from their extracted netlists. The architecture, with its budgets, is described in rostra-lna architecture (doc/architecture.md).

## Results

Every figure below comes from `signoff run` on the committed circuits, as `make test` runs it (the CI run of commit d188821 for the tables of this section, whose every row the CI run of commit a269146 repeats within 0.1 %, of the gain step, of the two receive channels and of the overload detector, whose other figures it reads as the CI run of commit 33161df did; the CI run of commit 014e550, before the detector, for the rest unless a figure names another run), with lna_core, lna_filter, lna_step and lna_detect simulated from their drawn layouts (extracted by Magic, capacitance only). Six of the eight configurations in signoff/ (the drawn cells' own and the strong-drive runs') end in SIGNOFF PASS. The single channel's ends in SIGNOFF OPEN on esd_hbm_vcc alone (see Protection and ratings), and the two channels' on their phase match alone (see Two receive channels). Both rows stand in signoff/pending with three recorded attempts each, out of reach. The coils, the section caps, the decoupling and the output network stay schematic. The benches take the kit's logic cells from their own layouts, extracted the same way, and the power-down benches add the wire capacitance of the flow's extraction to the routed sequencer. Its table is build/signoff/rostra_lna/spec/table.md. The worst corner is among tt, slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 125 C) and fast_cold (ff, 1.26 V, -40 C). VCC is fed through 1 nH and 0.3 ohm in every bench, and the S-parameter figures are the worst over feeds of 0, 100 pH and 1 nH and over two coil loss models, a fixed series resistance and a ladder whose loss rises as the square root of frequency. The locked rows judge the high-gain mode (GS low). The datasheet (doc/datasheet.md) lists every row with its least, typical and greatest figure, and its curves.

| Figure | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 dB | 26.6 dB | 18.1 dB | slow_hot | extracted |
| S11, greatest over 76 to 81 GHz | at most -6 dB | -18.8 dB | -15.1 dB | fast_cold | extracted |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | 21.7 dB | 15.1 dB | slow_hot | extracted |
| Rollett k, least over 1 to 150 GHz | above 1 | 26.6 | 13.6 | fast_cold | extracted |
| abs(Delta), greatest over 1 to 150 GHz | below 1 | 0.795 | 0.806 | slow_cold | extracted |
| Noise figure at 79 GHz | at most 8 dB | 4.22 dB | 6.37 dB | slow_hot | extracted |
| Wake-up | at most 100 ns | 31.3 ns | 34.0 ns | fast_cold | extracted |
| DC power | at most 32 mW | 24.5 mW | | tt only | extracted |
| Power-down current, 125 C, 1.26 V | at most 5 uA | 0.75 uA | 3.52 uA | fast_cold | extracted, routed lna_ctrl with its wiring |
| Gain of a 79 GHz tone after wake-up | at least 15 dB | 27.2 dB | 18.8 dB | slow_hot | extracted |
| S21 in 10 mismatch samples | at least 15 dB | 26.5 dB (least) | | tt | extracted |
| Rejection in 10 mismatch samples | at least 8 dB | 20.0 dB (least) | | tt | extracted |
| Model S21 less transistor S21 at 79 GHz | at most 1.5 dB | 0.032 dB | 0.043 dB | fast_cold | model against extracted |
| Failed checks of the logic's testbench, unknown outputs after reset | 0 | 0, 0 | | no corner | RTL in Icarus |
| Setup and hold slack of the routed logic, 5 % derate | at least 0 ns | 0.906 ns, 0.105 ns | | slow and fast Liberty | routed lna_ctrl |
| Violations after detailed routing | 0 | 0 | | | routed lna_ctrl |
| Input P1dB at 79 GHz (stretch), not met | at least -25 dBm | -25.2 dBm | | tt only | extracted |
| Filter suppression at 55 GHz (project row) | at least 8 dB | 17.3 dB | 14.9 dB | slow_hot | extracted |
| Filter in-band loss (project row) | at most 2 dB | -0.33 dB | 0.002 dB | fast_cold | extracted |
| Least stage k, own two-port (project row) | above 1 | 1.18 | 1.12 | fast_cold | extracted |
| Greatest stage abs(Delta), own two-port (project row) | below 1 | 0.943 | 0.953 | fast_cold | extracted |
| Largest output tone away from 79 GHz (project row) | below -15 dBc | -46.4 dBc | -37.3 dBc | fast_cold | extracted |
| Wake-up in 10 mismatch samples (project row) | at most 100 ns | 32.0 ns (greatest) | | tt | extracted |
| Model rejection (project row) | at least 8 dB | 24.5 dB | 18.0 dB | slow_hot | model |
| Common ground inductance the chain stands (project row) | at least 1 pH | 2 pH | 1 pH | fast_cold | extracted |

Stage 2 carries 50 pH of emitter degeneration and stage 3 18 pH. Stage 3's coil holds its own two-port's k above 1, and stage 2's trades gain for input P1dB while the chain keeps 3.4 dB of gain margin at slow_hot. Note that the fixed-loss coil model puts its 79 GHz loss in the DC path too, so stage 2 runs a little below its 4.8 mA in the fixed-coil benches. The stretch row is specified at tt alone, where the input P1dB is -25.2 dBm, 0.2 dB short of its -25 dBm. A stretch row gates nothing, and signoff/pending lists the miss. At fast_cold, with 6 dB more gain, the high-gain input P1dB is -30.6 dBm (`signoff sim signoff/rostra_lna.toml p1db --corner fast_cold` at commit 72141aa), so a receiver that must hold a strong target there uses the low-gain mode below, which gives -7.9 dBm at fast_cold and -5.4 dBm at tt (row lowgain_p1db).

### Gain step

GS high closes three NMOS shunts to VSS in the cell lna_step: a stack of 10 um over 48 um at N2 (two devices in series, so that strong drive holds each within its ratings) and 32 um at N3, each behind a 600 fF DC-block cap with a 5.2 kohm bleed to VSS, and 12 um at N4, which carries no DC. Each gate sits behind its own 5.2 kohm rppd. No switch carries current in either mode, so the bias and the DC power are those of the chain without the step. The sequencer takes gs_req at the wake edge of each frame and drives GS through a kit buffer, and GS stays low while the chain is powered down. The low-gain rows are the project's own, from copies of the benches with gs_req (or GS) high.

| Figure (low gain unless said) | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| Step: S21 at 79 GHz, high less low gain | at least 15 dB | 21.6 dB | 16.5 dB | slow_hot | extracted |
| Step in 10 mismatch samples | at least 15 dB | 21.4 dB (least) | | tt | extracted |
| S21, least over 76 to 81 GHz | at least 0 dB | 5.2 dB | 1.9 dB | slow_hot | extracted |
| S11, greatest over 76 to 81 GHz | at most -6 dB | -15.0 dB | -12.8 dB | fast_cold | extracted |
| Rollett k of the chain, least over 1 to 150 GHz | above 1 | 2498 | 1712 | fast_cold | extracted |
| Least stage k, own two-port | above 1 | 1.18 | 1.12 | fast_cold | extracted |
| Greatest stage abs(Delta), own two-port | below 1 | 0.943 | 0.953 | fast_cold | extracted |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | 13.2 dB | 9.6 dB | slow_cold | extracted |
| Noise figure at 79 GHz | at most 15 dB | 11.5 dB | 13.8 dB | slow_hot | extracted |
| Input P1dB at 79 GHz | at least -15 dBm at tt and fast_cold | -5.4 dBm | -7.9 dBm | fast_cold | extracted |
| Gain of a 79 GHz tone after the sequencer wakes the chain | at least 0 dB | 5.5 dB | 2.3 dB | slow_hot | extracted |
| Wake-up, currents within 2 % and tone within 0.5 dB | at most 100 ns | 19.7 ns | 27.8 ns | fast_cold | extracted |
| Power-down current with gs_req high, 125 C, 1.26 V | at most 5 uA | 0.75 uA | 3.54 uA | fast_cold | extracted, routed lna_ctrl with its wiring |
| Model S21 less transistor S21 at 79 GHz | at most 1.5 dB | 0.049 dB | 0.053 dB | fast_cold | model against extracted |
| Common ground inductance the chain stands (CI run of commit 014e550) | at least 1 pH | 5 pH | 5 pH | every corner | extracted |
| On-resistance of the N3 switch at 79 GHz (lna_step's own row) | at most 30 ohm | 18.7 ohm | 24.5 ohm | slow_hot | extracted cell |

The step's devices cost the high-gain mode nothing against the chain signed off before them. The open switch at N2 retunes N2 a little and buys back what the other two cost.

| High-gain figure | Before the step | With the step, before the protection | Project row |
|---|---|---|---|
| Least in-band S21 at tt | 26.8 dB | 26.8 dB | highgain_gain_typical, at least 26.3 dB |
| Least in-band S21 at slow_hot | 18.4 dB | 18.4 dB | |
| Least in-band S21 at fast_cold | 31.9 dB | 33.2 dB | |
| Noise figure at 79 GHz at tt | 4.41 dB | 4.21 dB | highgain_nf_typical, at most 4.6 dB |
| Noise figure at 79 GHz at slow_hot | 6.62 dB | 6.33 dB | |
| S11, worst corner | -8.3 dB | -13.1 dB | |
| Rejection, worst corner | 18.2 dB | 14.9 dB | |
| Wake-up, tt and worst corner | 18.2 and 26.8 ns | 31.1 and 33.8 ns | |
| DC power at tt | 24.1 mW | 24.1 mW | |

The high-gain wake-up is slower by 7 to 13 ns, because CG2 and CG3 charge through their 5.2 kohm bleeds and that current crosses RB2 and RB3 after the fast-charge window has closed (design review GR4). In low gain the closed switches charge them at once.

A user who drives GS directly on the awake chain sees the tone within 0.5 dB of its new level 2.0 ns after a rising GS edge and 0.4 ns after a falling one, at tt (`signoff sim signoff/rostra_lna.toml gs_switch --corner tt` with the detector at commit 33161df, a bench with no row; 1.9 and 0.4 ns before the detector).

### Ground

Every bench but one ties the chain's VSS, the ports' grounds, the supply's return and the reference to one ideal node. The sp bench also runs the chain on its 1 nH feed with an inductance LG of 0.5, 1, 2 and 5 pH between the chain's VSS and that node, in both modes and with each coil, and the project row ground_tolerance holds the largest LG up to which k stays above 1, abs(Delta) below 1 and S11 at or below -6 dB to at least 1 pH. The output current returns through the input's ground, so the chain with the most gain stands the least.

| Corner | High gain | Low gain | At 1 pH in high gain |
|---|---|---|---|
| tt | 2 pH | 5 pH | k 3.98, S11 -12.8 dB |
| slow_cold | 2 pH | 5 pH | |
| slow_hot | 5 pH | 5 pH | |
| fast_cold | 1 pH | 5 pH | k 1.94, S11 -8.4 dB |

The input's and the output's ground returns must therefore share less than 1 pH. Join RFIN's and RFOUT's grounds to the plane at one point beside the chain, not through a common strip (a strip of 20 um by 10 um already has about 7 pH).

The drawn cells have their own configurations. `signoff run signoff/lna_core.toml` passes DRC and LVS and holds each stage's collector current within 10 % of twice the reference on the extracted core (worst 7.3 % at fast_cold, 3.0 % at tt). `signoff run signoff/lna_filter.toml` passes DRC and LVS, and the drawn branch's abs(Z) is within 0.71 % of the closed form of its own measured elements at 55 and 79 GHz, the cell's capacitance at TOP and LA (about 1.05 fF each) included. `signoff run signoff/lna_step.toml` passes DRC and LVS and holds the N3 switch's on-resistance at 79 GHz to at most 30 ohm. `signoff run signoff/lna_core2.toml` passes DRC and LVS on the two-channel core, which places lna_core twice by translation inside a VSS guard (doc/lna_core2.png), and holds the transmission at 79 GHz from each channel's stage-4 collector to every base of the other channel through the extracted cell to at most -60 dB, with every pin loaded by the impedance that its chain presents there (row core2_coupling). The worst pair, C4 of either channel to B3 of the other, reads -153 dB at every corner, because the guard strip leaves no capacitance between the two channels' nets and what remains crosses VCC. The same bench with 1 fF added between channel 1's C4 and channel 2's B1 reads -32.6 dB at tt, so the row sees a drawing that couples the channels. The cell's two VCC buses must be joined by the level above. signoff/pending, which CI prints, lists the one row that stays open, the two channels' phase match (see Two receive channels).

### Two receive channels

rostra_lna_rx2 (circuits/rostra_lna_rx2.sp) holds two receive channels on one VCC pin and one VSS pin, for a MIMO radar that forms its beams from the phase differences between channels. Each channel is the single channel's lna_chain unchanged, with its own decoupled collector nodes, resonator and gain step, around the drawn two-channel core lna_core2. Each channel keeps its own IREF pin, master mirror and PD, FC and GS pins, so that a frame can wake one channel while the other's bias stays off. The sequencer wakes channel 1, channel 2 or both in each frame (ch1_en and ch2_en, taken at the wake edge). Every figure below comes from `signoff run signoff/rostra_lna_rx2.toml` (the CI run of commit d188821, unless a figure names another run) with lna_core2, lna_filter, lna_step, lna_detect and the kit's logic cells extracted, both channels on one supply feed of 1 nH and 0.3 ohm, and the ground ideal unless stated. The power-down row runs the routed lna_ctrl with the wire capacitance of the flow's extraction.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Isolation, each channel's S21 less the transmission between channels, 76 to 81 GHz | at least 40 dB | 90.9 dB | 72.4 dB | fast_cold |
| Even-mode ground tolerance (both inputs driven in phase) | at least 0.5 pH | 1 pH | 0.5 pH | fast_cold |
| Gain match at 79 GHz, nominal and 10 mismatch samples at tt | at most 0.5 dB | 0.00 dB | 0.49 dB | tt sample 6 |
| Phase match at 79 GHz, nominal and 10 mismatch samples at tt | at most 5 deg | 0.00 deg | 19.9 deg | tt sample 6, open |
| S21 of each channel, least in band | at least 15 dB | 26.6 dB | 18.1 dB | slow_hot |
| S11 of each channel, greatest in band | at most -6 dB | -18.8 dB | -15.1 dB | fast_cold |
| Rejection, 79 less 55 GHz | at least 8 dB | 21.7 dB | 15.0 dB | slow_hot |
| k and abs(Delta) of each channel, 1 to 150 GHz | above 1, below 1 | 26.6, 0.795 | 13.6, 0.806 | fast_cold, slow_cold |
| Noise figure of each channel at 79 GHz | at most 8 dB | 4.22 dB | 6.37 dB | slow_hot |
| Gain step of each channel at 79 GHz | at least 15 dB | 21.6 dB | 16.5 dB | slow_hot |
| Wake-up of both channels | at most 100 ns | 31.2 ns | 33.8 ns | fast_cold |
| Power-down current, both channels, 125 C, 1.26 V, routed sequencer with its wiring | at most 5 uA | 0.78 uA | 3.63 uA | fast_cold |
| DC power, both channels awake | at most 64 mW | 48.9 mW | | tt only |
| Gain of channel 2 woken alone by the sequencer | at least 15 dB | 27.2 dB | | tt only |

The channel figures are the worse of the two channels, of the two coil models and of supply feeds of 0, 100 pH and 1 nH. With channel 1 left asleep in the frame that wakes channel 2, a tone at channel 1's input comes out 36.0 dB down. The phase match is met with nominal devices at every corner (0.01 degrees) but not over the mismatch samples. The kit draws each npn13G2 unit's area with a 10 % sigma, and the area moves each stage's junction capacitances. Three recorded attempts, a shared master mirror and a bias that holds every unit's current against its area among them, did not bring it near 5 degrees (doc/failures.md), so the row stays in signoff/pending and the verdict of this configuration is SIGNOFF OPEN. A receiver that forms beams from both channels must calibrate their phase difference, as it does for its antennas.

The channels share the die's ground, and through a common inductance LG one channel's output current drives the other's input. The sp bench prints the isolation with LG between the die's VSS and the ground of the ports, the supply and the references:

| Corner | 0.05 pH | 0.1 pH | 0.5 pH | 1 pH |
|---|---|---|---|---|
| tt | 44.9 dB | 38.8 dB | 24.5 dB | 18.0 dB |
| slow_cold | 45.9 dB | 39.8 dB | 25.5 dB | 19.1 dB |
| slow_hot | 52.5 dB | 46.5 dB | 32.4 dB | 26.2 dB |
| fast_cold | 38.6 dB | 32.6 dB | 18.1 dB | 11.3 dB |

40 dB of isolation at every corner therefore needs less than 0.04 pH common to the two channels' ground returns, far less than the 1 pH that one channel stands alone. Give each channel's input and output returns their own path to the plane, and keep the two channels' returns apart. Inductance shared by the channels' coils acts the same way, so a mutual inductance between any coil of one channel and any of the other must also stay below about 0.04 pH (a coupling factor of 4e-4 between two 100 pH coils). The benches leave out that magnetic coupling and the substrate between the channels, since the coils are lumped models and the extraction carries capacitance only. With both inputs driven in phase, both output currents cross LG, and the two channels stand 0.5 pH at fast_cold (k 1.94, S11 -8.4 dB) and 1 pH at tt.

### Protection and ratings

RFIN is a pad of the radar die (RFIN1 and RFIN2 on the two-channel IP), so it carries the chain's ESD protection: LESD, an 800 pH shunt coil from RFIN to VSS on the pad side of CIN, in lna_input. A human-body-model discharge has its energy below a few hundred MHz, where LESD is a fraction of an ohm, so the current returns to VSS through the coil's metal and CIN sees only the coil's own drop. At 79 GHz LESD is part of the input match, and CIN is cut from 270 to 150 fF around it. RFIN is therefore a DC short to VSS. RFOUT, IREF, PD, FC and GS are on-chip nets of the transceiver.

The coil was chosen against the kit's diode pair (diodevss_2kv and diodevdd_2kv) at the pad, each with the match retuned, on the sp and noise benches at tt (`signoff sim signoff/rostra_lna.toml sp noise --corner tt --samples 0`):

| Input network | CIN | LB1 | Shunt coil at the pad | Least in-band S21 | NF at 79 GHz | S11 |
|---|---|---|---|---|---|---|
| Before the protection | 270 fF | 115 pH | none | 26.81 dB | 4.21 dB | -16.2 dB |
| LESD (built) | 150 fF | 115 pH | 800 pH | 26.77 dB | 4.22 dB | -17.3 dB |
| Diode pair, best S21 | 192 fF | 49 pH | none | 25.32 dB | 5.79 dB | -12.8 dB |
| Diode pair with its own resonating coil, best S21 | 1.12 pF | 296 pH | 54 pH | 25.98 dB | 5.23 dB | -16.6 dB |
| Diode pair with its own resonating coil, best NF | 62 fF | 110 pH | 78 pH | 25.27 dB | 4.85 dB | -10.0 dB |

LESD costs 0.034 dB of S21 and 0.008 dB of noise figure at tt, against the 0.3 dB allowed for each, and it leaves every stage's own k as it was. The diode pair costs at least 0.83 dB of S21 or 0.63 dB of noise figure. Every locked row holds at every corner with LESD in place:

| High-gain figure | Corner | Before | With LESD | Built, with LESD and the N2 stack |
|---|---|---|---|---|
| Least in-band S21 | tt, slow_cold, slow_hot, fast_cold | 26.81, 25.15, 18.40, 33.17 dB | 26.77, 25.11, 18.36, 33.14 dB | 26.72, 25.02, 18.26, 33.15 dB |
| S11, greatest in band | tt, fast_cold | -16.2, -13.1 dB | -17.3, -14.0 dB | -18.7, -14.9 dB |
| Noise figure at 79 GHz | tt, slow_hot | 4.21, 6.34 dB | 4.22, 6.36 dB | 4.22, 6.37 dB |
| Rejection | slow_hot | 14.9 dB | 14.9 dB | 14.6 dB |
| k, least | fast_cold | 12.9 | 13.1 | 13.2 |
| Ground tolerance | fast_cold | 1 pH | 1 pH | 1 pH |

The HBM benches discharge 100 pF charged to +2 kV and to -2 kV through 1.5 kohm and 7.5 uH (8.6 ns from 10 to 90 % into a short) into the pin under test, with one supply pin grounded and every other pin floating, after the pin combinations of ANSI/ESDA/JEDEC JS-001. The chain is unpowered, with lna_core, lna_filter, lna_step and the kit's logic cells extracted, the ladder coils, and the kit's pad cell from its SPICE netlist. PD, FC and GS are held low by kit sg13g2_inv_1 cells on the chain's own rails, IREF floats, and VCC joins VSS only through the kit's core supply pad cell sg13g2_IOPadVdd, which stands in for the transceiver's supply clamp. Each row is the worst peak of any device of the chain over its rating (reverse VBE against 1.0 V, VCB against 3.8 V, every cap_cmim against 15 V, and every MOS gate against 1.65 V and drain-source against 2.0 V, the minimums of the SG13G2 Process Specification), over both polarities. The stress measurement lists the devices from the netlist that the run simulated, so none is left out.

| Row | Discharge, grounded pin | Limit | tt | Worst | Worst device | Peak current |
|---|---|---|---|---|---|---|
| esd_hbm_vss | RFIN, VSS | at most 1 | 0.044 | 0.045 (fast_cold) | Q1 reverse VBE 0.044 V (-2 kV); CIN 0.42 V (+2 kV) | 1.22 A in LESD, 2.4 uA in the clamp |
| esd_hbm_rfin_pair (two channels) | RFIN1, RFIN2 | at most 1 | 0.044 | 0.045 (fast_cold) | Q1 reverse VBE | 1.22 A in each LESD, under 12 nA in the clamp |
| esd_hbm_vcc | RFIN, VCC | at most 1 | 2.76 (+2 kV), run stalls (-2 kV) | 4.57 (slow_cold) | stage 4 reverse VBE 2.5 to 3.0 V (+2 kV); FC inverter PMOS gate 6.6 to 7.5 V (-2 kV) | 1.22 A, 0.52 to 1.22 A in the clamp |

esd_hbm_vcc is not met and stands in signoff/pending. With VCC grounded the discharge must cross the supply clamp, and the kit's pad cell holds VSS 3.5 to 3.9 V above VCC at +2 kV (0.54 A, the rest through the chain's own junctions) and VCC 6.6 to 7.5 V above VSS at -2 kV (1.22 A). No network at the pad changes that voltage, because the whole discharge current must flow between the rails (doc/failures.md, "HBM against VCC", with three recorded attempts in signoff/attempts/, which the row names as out of reach). The RFIN-to-VCC rating therefore rests on the transceiver's clamp, which must hold the rails within about 1 V (the reverse VBE of every stage) at 1.2 A. The figures come from simulation with the models' own limits and the stated clamp, not from a test.

LESD must carry the discharge's peak of 1.33 A at 2 kV. The kit states current densities for long-term electromigration only (16 mA/um for TopMetal2, SG13G2 Process Specification, section "Maximum Current Densities", 11 years at 105 C), which asks for 83 um of TopMetal2, or about 43 um of TopMetal2 and TopMetal1 stacked. The kit has no pulse or ESD current rule, so that width is a bound from the long-term rule and not a rating of the pulse.

### Strong drive and the supply edges

A close-in reflector or a neighbouring transmitter can drive RFIN far above the P1dB. The benches overload and overload_lowgain hold the awake chain, with its drawn cells and the GS buffer's kit cell extracted, at fast_cold, the corner with the most gain and so the largest swing in the last stages, on the 1 nH feed, with a -45 dBm tone at 79 GHz throughout and 20 ns bursts at 77 GHz of 0, +5 and +10 dBm from 3, 75 and 147 ns, each starting and stopping at a zero crossing, in one run for each gain mode. Each device's peaks are taken over the last 15 ns of each burst, against the ratings above. survival_dbm is the greatest level at which every device holds its rating. The recovery runs from the end of each burst until the 79 GHz output is back within 1 dB of its settled amplitude (the last exit) and every collector current within 2 % of its value before the first burst. The source is 50 ohm at every frequency, and a real die adds its pad's bond wire, an antenna that leaves 50 ohm out of band and the heat of its neighbours, which the benches leave out. Each run takes about an hour of one core, so the two benches and their rows have a configuration of their own, signoff/rostra_lna_stress.toml, whose run starts beside the others in CI. `make stress` runs the same benches at tt and slow_hot.

| Row | Limit | fast_cold (CI run of commit 33161df) | tt (`make stress` at commit e13d040) | slow_hot (`make stress` at commit e13d040) |
|---|---|---|---|---|
| survival, high gain | at least +5 dBm | +10 dBm (stress ratio 0.966 at +10 dBm) | +5 dBm (1.38 at +10 dBm: stage 1's reverse VBE) | +5 dBm (1.46 at +10 dBm: stage 1's reverse VBE) |
| lowgain_survival | at least +5 dBm | +5 dBm (1.002 at +10 dBm: the N2 stack's upper gate at 1.654 V) | +10 dBm (0.970 at +10 dBm) | +5 dBm (1.34 at +10 dBm: stage 1's reverse VBE) |
| overload_recovery, high gain | at most 50 ns | 41.9 ns | 28.7 ns | 11.8 ns |
| lowgain_overload_recovery | at most 50 ns | 41.1 ns | 28.1 ns | 14.7 ns |

At fast_cold the 79 GHz output is back within 1 dB 0.5 ns after each burst, and the collector currents set the recovery: 40 to 42 ns in high gain and 29 to 41 ns in low gain, the longest after +10 dBm. fast_cold is not the worst corner for stage 1: at tt and slow_hot, with less gain behind it, +10 dBm drives Q1's base-emitter 1.38 to 1.46 V in reverse, beyond its 1.0 V, so the rating of RFIN is +5 dBm in both modes at every corner. At +5 dBm the worst peak over its rating is 0.985, the N2 stack's upper gate at 1.625 V in low gain at fast_cold. `make stress STRESS_JOBS=4` at commit e13d040 took 68 min of wall time, four runs at a time beside `make detect` and, for its last 25 minutes, a CI run; its strong-drive runs took 30 to 68 min of CPU each (STRESS_JOBS sets how many run at once, 2 by default). The N2 switch of lna_step is a stack of two devices, because with one device D2's swing of about 3 V peak to peak put 1.72 V across the closed switch's gate-source at +10 dBm in low gain and forward biased the open switch's drain junction in high gain (doc/failures.md). The figures of the rest of this paragraph are read at fast_cold from the raw files of the CI run of commit 33161df over each burst's window alone, with the stress measurement named in the datasheet. In high gain the tightest device at +10 dBm is the N2 stack's upper device, with 1.93 V of drain-source against its 2.0 V. The HBTs reach at most 2.89 V of VCB (3.8 V) and 0.73 V of reverse VBE (1.0 V) there, and CS4 2.58 V (15 V). In low gain at +10 dBm the stack's upper gate reaches 1.654 V, 4 mV over its 1.65 V, so the low-gain rating is +5 dBm, where it reads 1.625 V. The datasheet lists each device class's peak at +5 dBm in each mode. The collectors of the awake stages swing above BVCEO (2.84 V of VCE in stage 4 at +5 dBm in high gain), with each base held at a low impedance by its shunt coil to a decoupled feed node. That is common practice for an awake stage, and its VCB stays within BVCBO.

The supply-edge bench powers the awake chain (drawn cells extracted) down at 2 ns and wakes it at 32 ns through the 1 nH feed, and vce_edge_max is the largest VCE of any HBT from the first edge until each mirror is on again, when a base is held by nothing but a mirror that is turning off or off. With the detector on the chain it reads 1.20 V at tt, 1.14 V at slow_cold and slow_hot, and 1.28 V at fast_cold on its 1.26 V supply, against BVCEO's 1.4 V (CI run of commit 33161df). Raising VCC at fast_cold, the corner that rings most, gives 1.33 V at 1.30 V, 1.35 V at 1.32 V and 1.38 V at 1.35 V (`signoff sim signoff/rostra_lna.toml supply_edge --corner fast_cold --at vdd=1.26,1.30,1.32,1.35`, with the detector), so the datasheet rates VCC at 1.32 V, 50 mV inside BVCEO. Before the detector the same runs read 1.32, 1.39 and 1.42 V at 1.26, 1.32 and 1.35 V.

### Overload detector and automatic gain step

lna_detect taps RFOUT through a 74 fF cap onto the base of an npn13G2 whose mean current rises with the RF swing, against a replica that carries no RF, and raises SAT when the output is strong enough to compress the chain. The output P1dB is nearly the same at every corner, so one threshold at the output trips at the right input level although the gain moves by 15 dB. In high gain it sits about 2 dB under the lowest corner's output P1dB. In low gain GS selects a second threshold, lower by about the gain step, so that SAT says in a low-gain frame that the same echo would compress a high-gain frame. PD powers the detector down with the chain and holds SAT low. lna_ctrl keeps a flag for each channel, set by its SAT once the frame is ready and shown on ovl1 and ovl2 after the frame. With auto_gs high, a frame that saw overload on any awake channel makes the next frames wake in low gain, and high gain is tried again after four quiet low-gain frames in a row (HOLD_FRAMES). Keep en low for at least four clocks between frames, so that the decision takes the ended frame's flags (rtl/README.md).

The detect bench (rows below from the CI run of commit 33161df) runs the awake chain with the extracted cells through a staircase of 1 dB levels at 79 GHz, placed at each corner from the chain's own gain, then across the step on which SAT rose in quarter-dB levels, in each gain mode, and from no input to a level 2 to 3 dB above the trip. The P1dB is taken on the same staircase.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| detect_trip: trip less input P1dB, high gain | -6 to 0 dB | -3.79 dB | -3.28 dB | -0.73 dB | -4.69 dB |
| detect_trip_low: low-gain trip less the high-gain P1dB | -15 to 0 dB | -4.55 dB | -5.79 dB | -5.99 dB | -2.95 dB |
| detect_response: 2 to 3 dB above the trip | at most 20 ns | 1.07 ns | 1.00 ns | 2.14 ns | 0.68 ns |
| Input P1dB on the staircase, high gain | | -24.62 dBm | -23.38 dBm | -18.18 dBm | -30.23 dBm |
| High-gain trip, available at RFIN | | -28.41 dBm | -26.66 dBm | -18.91 dBm | -34.92 dBm |
| Low-gain trip, available at RFIN | | -29.17 dBm | -29.17 dBm | -24.17 dBm | -33.18 dBm |

At fast_cold, the corner with the most gain, the chain woken from kit buffers holds SAT low for a whole frame of 120 ns with a -40 dBm tone in high gain and with no input in either mode (row detect_quiet). The auto_function bench runs the whole circuit with the sequencer in d_cosim: frame 1 wakes in high gain with an echo 6 dB above the trip, and frame 2 wakes in low gain by itself. At fast_cold frame 2's echo has a gain of 8.33 dB, 0.03 dB from the low-gain small-signal gain of a -45 dBm tone in the same frame (rows auto_function, auto_function_match and auto_first_frame in the CI run of commit 33161df). The echo is gated with the frames, as a radar echo lasts only while the transmitter chirps, and the run lasts 304 ns. `make detect` runs both benches at tt and slow_hot, where every one of these rows is met: frame 2 wakes in low gain with a gain of 5.67 dB at tt and 2.48 dB at slow_hot, 0.04 dB from the small-signal gain at both, and SAT stays low through the quiet frames (`make detect DETECT_JOBS=4` at commit e13d040). doc/auto_step.png shows the two frames.

| Detector figure | Limit | Figure |
|---|---|---|
| High-gain least in-band S21 at tt, against 26.721 dB without the detector | at most 0.2 dB less | 26.602 dB, 0.119 dB less (CI run of commit 33161df) |
| Noise figure at 79 GHz at tt, against 4.2175 dB | at most 0.05 dB more | 4.2176 dB, 0.0001 dB more (same run) |
| Supply current awake, cell alone | at most 1 mA | 315 uA at tt, 402 uA at fast_cold |
| Supply current powered down, cell alone, ff, 125 C, 1.26 V | | 26 nA (schematic) |
| Trip of the cell alone at RFOUT, high gain and low gain | -2.7 to -0.5 dBm, -30.7 to -21.9 dBm | -1.62, -1.37 and -1.62 dBm in high gain and -25.14, -24.21 and -25.77 dBm in low gain at tt, slow_hot and fast_cold |

The cell's figures come from `signoff run signoff/lna_detect.toml` on the drawn cell, extracted, except the powered-down current, from its cell bench at ff, 1.26 V and 125 C on the schematic. The cost on S21 and noise figure compares the sp and noise benches at tt with and without the detector instance. The low-gain threshold does not hold over mismatch: the kit's 10 % area sigma for each npn13G2 unit puts about 3.7 mV of sigma between the detector and its replica, against a threshold of about 1.2 mV, and of the 20 samples of the extracted cell at tt that `make detect-mismatch` runs (in the `make detect` run above), 7 had SAT high already at -28.5 dBm, the staircase's lowest level, 7 never tripped up to -22.5 dBm, 5 tripped between -28.4 and -22.6 dBm, and in one (sample 10) ngspice found no operating point for the transient (timestep too small), so it gave no figure. In the 5 samples whose two trips were both measured, the high-gain trip lay between -1.62 and -1.38 dBm (doc/failures.md). A part like that holds the automatic step in low gain, so the step stands as a function whose low-gain threshold must be trimmed or auto-zeroed before use.

### Yield

`make yield` runs 100 fixed-seed mismatch samples (seeds 10001 to 10100) of the single channel at tt, slow_hot and fast_cold on a light S-parameter and noise bench (the drawn cells extracted, one 1 nH feed, the fixed-loss coil), and 100 samples of the two channels' match at tt. On the built circuits it took 4 min 49 s of wall time and 9 min 2 s of CPU time. The single channel meets every limit in all 300 samples. The tightest figure is the gain step at slow_hot: mean 16.23 dB, sigma 0.30 dB, worst 15.48 dB. The two channels' gain match exceeds 0.5 dB in 13 of 100 samples and their phase match 5 degrees in 42, with a sigma of 7.25 degrees of the phase difference, so a receiver's calibration between channels must span about +-22 degrees. The datasheet (section Yield) gives mean, sigma, worst sample and misses of every figure.

### Model

`rostra_lna.model` is the model bench. At the corner being judged it simulates the input section, each stage and the output section as two-ports cut at the interstage nodes, from the extracted core and filter, and fits each section's noise parameters from .noise runs at six source impedances. It measures RS, RP, CF, the filter cell's terminal capacitance and CR at the same corner, builds the resonator section from the closed-form Z2 with those values, and cascades the sections with scikit-rf. The same run simulates the whole chain. Both are fed through 1 nH and 0.3 ohm, as in every other bench. A cascade cannot follow one stage reaching another through a shared feed, but each collector coil returns to its own decoupled node, so the model follows the chain closely.

The run covers both gain modes, with GS held at 0 for high gain and at the supply for low gain. The gain-step switches are cut as in benches/sp.sp. The N2 switch belongs to stage 2's section, the N3 switch to the input of stage 3's section and the N4 switch to its output, so the resonator section stays the closed form. The figures below come from the sign-off run (`signoff run signoff/rostra_lna.toml`, bench model, in the CI run of commit 33161df), with the detector on the output section's far end; before the detector the errors were 0.006 to 0.023 dB (doc/failures.md, "Cascade model without the detector").

| Corner | Model S21, high gain | Error | Model S21, low gain | Error | Low-gain NF, model and chain |
|---|---|---|---|---|---|
| tt | 27.31 dB | 0.032 dB | 5.65 dB | 0.049 dB | 11.45 and 11.45 dB |
| slow_cold | 25.84 dB | 0.022 dB | 5.42 dB | 0.044 dB | 10.98 and 10.99 dB |
| slow_hot | 18.96 dB | 0.026 dB | 2.48 dB | 0.041 dB | 13.79 and 13.80 dB |
| fast_cold | 33.56 dB | 0.043 dB | 8.33 dB | 0.053 dB | 9.22 and 9.22 dB |

In high gain the model's noise figure is within 0.002 dB of the chain's. `make model-curves` runs the model at every corner and keeps its RS sweep and its curves from 50 to 110 GHz in build/model, with model_curves.csv for high gain and model_curves_low.csv, in the same columns, for low gain. `make datasheet` plots them with the sign-off run's own curves.

### Resonator

The branch hangs at N4, between stage 3's coupling cap CS3 and the series cap CR, and carries no DC. Its closed-form impedance is Z2 = RS + RL + j w LF + RP / (1 + j w CF RP), with RL the coil's own loss (Q 15 at 79 GHz), and fr2 is the frequency of least abs(Z2). The figures below come from `rostra_lna.resonator` with the typical element values, taking L as LF plus CF's plate inductance (205 pH).

| Element | Value |
|---|---|
| RS | 4.5 ohm (rsil, w 4 um, l 1.3 um) |
| LF | 194 pH, with RL of 6.4 ohm, plus 11.2 pH of CF's plate inductance in the chain |
| CF | 45 fF (cap_cmim, 5.45 um) |
| RP | 1.69 kohm (rppd, w 1 um, l 6.3 um) |
| abs(Z2) at 55 GHz | 15.2 ohm |
| abs(Z2) at 79 GHz | 58.8 ohm |
| fr2 | 52.3 GHz, where abs(Z2) is 13.6 ohm |

Without the branch, N4 presented about 82 ohm at 55 GHz at tt before stage 3 had its emitter coil (a current injected at N4 in a plain ngspice deck of the chain, outside the project). The branch takes 14.4 to 16.7 dB off the 55 GHz gain over the corners (row filter_suppression). The model measures the drawn cell at each corner, so its CF reads 48.1 fF at tt with the wiring at LB, and its fr2 with the cell's terminal capacitance is 50.8 GHz. `make rs-sweep` runs the chain at tt with a 100 pH feed for RS from 3.1 to 448 ohm of rsil, and the rejection falls from 30.1 to 8.8 dB. The model's own RS sweep (doc/rs_sweep.png) changes RS alone, without the longer rsil's capacitance, and keeps 7.6 dB at 1 kohm. The reference paper "An E-band low-noise amplifier MMIC with an impedance-controllable filter" (section 2.3 and its four-stage results) reports 7.7 to 9.0 dB of suppression for 1.4 to 2.4 dB of in-band loss.

### Crossings

`make crossings` runs the S-parameter, noise and power-down benches once at the crossings that the specification's ranges allow, outside CI, with the drawn cells extracted. The configuration is crossings/rostra_lna_crossings.toml, and it holds the low-gain rows of the S-parameter and noise benches and the ground tolerance too. Its last run ended in SIGNOFF PASS, and every row held.

| Crossing | Process | Supply | Temperature | Resistors and caps | S21 least | Rejection | k least | Stage k least | Suppression | NF |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 V | -40 C | wcs | 25.4 dB | 16.4 dB | 20.6 | 1.14 | 16.6 dB | 4.07 dB |
| fast_hot_low | ff | 1.14 V | 125 C | bcs | 27.2 dB | 26.6 dB | 30.7 | 1.17 | 15.2 dB | 4.63 dB |
| slow_fast_passives | ss (HBT wcs) | 1.14 V | 125 C | bcs | 17.8 dB | 23.6 dB | 78.8 | 1.31 | 15.2 dB | 6.45 dB |
| fast_slow_passives | ff (HBT bcs) | 1.26 V | -40 C | wcs | 33.8 dB | 18.5 dB | 11.1 | 1.09 | 17.3 dB | 2.78 dB |

| Crossing | Step at 79 GHz | Low-gain S21 least | Low-gain rejection | Low-gain NF | Low-gain S11 | Ground tolerance |
|---|---|---|---|---|---|---|
| slow_cold_high | 22.6 dB | 3.2 dB | 9.1 dB | 12.3 dB | -13.5 dB | 2 pH |
| fast_hot_low | 18.4 dB | 8.9 dB | 18.1 dB | 10.1 dB | -14.5 dB | 2 pH |
| slow_fast_passives | 16.7 dB | 1.2 dB | 16.8 dB | 14.2 dB | -16.8 dB | 5 pH |
| fast_slow_passives | 23.9 dB | 10.1 dB | 9.2 dB | 8.4 dB | -11.9 dB | 1 pH |

S11 stays at -14.3 dB or below in high gain, abs(Delta) at 0.845 or below and the filter's in-band loss at 0.25 dB or below (fast_hot_low). The power-down current at fast_hot_low is 3.24 uA (at 1.14 V, 125 C, `signoff sim crossings/rostra_lna_crossings.toml powerdown --corner fast_hot_low` at commit 3766816, with the kit cells extracted and the routed wires). The slow transistors with fast passives are the tightest case, with 2.8 dB of gain margin and 1.5 dB of noise margin in high gain, and 1.2 dB of gain margin and 0.8 dB of noise margin in low gain.

`make crossings` also runs the two channels' S-parameter, match and noise benches at the same crossings (crossings/rostra_lna_rx2_crossings.toml, with the gain and phase match on nominal devices). Its last run ended in SIGNOFF PASS. The least isolation is 84.2 dB (fast_hot_low), the even-mode ground tolerance 0.5 pH (fast_slow_passives), each channel's least S21 17.8 dB and its noise figure at most 6.45 dB (slow_fast_passives), and the channels match to within 2e-6 dB and 2e-5 degrees.

## Getting started

You need the machine's own tools on the `PATH`: ngspice 45, Icarus Verilog 13, GNU make, Python 3.11, Magic, netgen, KLayout, xschem 3.4, Yosys and OpenROAD, the OpenROAD flow scripts with their ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow), a Python with the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout scripts, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). You also need `signoff`, the sign-off command that judges this project. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine. Each makes a Python environment in build/venv (numpy, scipy, scikit-rf, pytest) and compiles the logic with Icarus first.

| Command | What it does |
|---|---|
| `make` | Draws the five cells, takes lna_ctrl through the stock flow, runs the S-parameter, noise, wake-up and power-down benches of the single channel and of the two channels and the model at the typical corner side by side (one ngspice thread each, judged by the exit status of `signoff sim`), and copies the chain's Touchstone files to build/touchstone/tt |
| `make test` | Draws lna_core, lna_core2, lna_filter, lna_step and lna_detect, takes lna_ctrl through the stock flow, then runs the Python tests beside `signoff run` on every configuration in signoff/, the configurations side by side: the chain, the model and the logic over every corner and the mismatch samples with the planted faults, and each drawn cell through DRC, LVS and extraction |

`make tone-benches` runs the transients with a 79 GHz tone at the typical corner in the same way: the low-gain wake-up, both function benches, the gain-step switching, both P1dB benches, the detector's staircase and the two channels' function bench. They take 5 to 20 minutes of one core each, and `make test` runs them at their corners. `make CORNER=slow_hot` and `make tone-benches CORNER=slow_hot` run the benches at another corner, and `BENCH_JOBS=N` sets how many run at once (default: the number of cores). `make layout` draws the five cells into build/gds, `make pictures` redraws doc/lna_core.png, doc/lna_core2.png, doc/lna_filter.png, doc/lna_step.png and doc/lna_detect.png from them, and `make crossings` runs the crossing corners (see Crossings above). `make slow-hot` runs the S-parameter and noise benches at slow_hot alone, with each section's gain, and `make rs-sweep` sweeps the resonator's RS in the chain. `make flow` takes lna_ctrl through the flow alone (rtl/README.md). `make model-curves` runs the model at every corner, and `make datasheet` then redraws the datasheet's plots and table from it and from the last `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | RF | 50 ohm, a pad of the die. DC-shorted to VSS by the ESD coil LESD, and DC-blocked from the chain by CIN |
| RFOUT | RF | 50 ohm. Not DC-blocked: the output coil returns to VSS through RO (50 ohm), so the next stage must be AC-coupled |
| VCC, VSS | supply | 1.2 V +-5 %, ground and substrate. lna_ctrl shares VCC |
| IREF | in | Reference current of 2.4 mA sourced into the pin, which sits at one VBE, highest at slow_cold (0.96 V, 0.18 V under the lowest supply) and lowest at slow_hot (0.84 V). The reference must hold 2.4 mA at 0.96 V from 1.14 V |
| PD | in | 1.2 V CMOS, high powers the chain down |
| FC | in | 1.2 V CMOS, high shorts the bias feed resistors while the chain wakes |
| GS | in | 1.2 V CMOS, high selects low gain |
| SAT | out | 1.2 V CMOS, high while the output level is above the overload threshold of the gain mode, low while PD is high |
| clk, rst_n, en, gs_req | in | lna_ctrl: 100 MHz clock, reset (asynchronous assert, release within 2 ns after a rising clock edge), frame enable (settled within 2 ns after each rising edge and still until the next, with no glitch while clk is low), gain-step request taken at each wake |
| auto_gs | in | lna_ctrl: lets the overload policy wake the next frames in low gain, taken at each wake |
| sat1, sat2 | in | lna_ctrl: each channel's SAT, asynchronous |
| ch1_en, ch2_en | in | lna_ctrl: channel enables taken at each wake. Hold ch1_en high and ch2_en low for the single chain |
| pd1, fc1, gs1, ready | out | lna_ctrl: power-down, fast-charge and gain step for the chain, and ready after ten clocks |
| pd2, fc2, gs2 | out | lna_ctrl: the second channel's outputs, left open with the single chain |
| ovl1, ovl2 | out | lna_ctrl: each channel's overload flag of the last frame |

The sequencer is described in rtl/README.md.

## Schematic symbols

You can place the amplifier in an xschem schematic with the symbols in symbols/, one for each top level. Each is a plain box with the RF inputs on the left, the RF outputs on the right, VCC at the top, and VSS and the control pins along the bottom. Its pins are netlisted in exactly the order of the subcircuit's ports. The instance passes no parameters, and ladder keeps its default of 0 (fixed coil loss). Because the symbols have no schematic, xschem writes only their instance lines. Your testbench must therefore include the kit's models and the circuit files: circuits/coil.sp, lna_core.sp, lna_filter.sp, lna_step.sp, lna_detect.sp and rostra_lna.sp, and for two channels lna_core2.sp and rostra_lna_rx2.sp as well.

| Symbol | Subcircuit | Pins in netlist order |
|---|---|---|
| symbols/rostra_lna.sym | rostra_lna | RFIN RFOUT VCC VSS IREF PD FC GS SAT |
| symbols/rostra_lna_rx2.sym | rostra_lna_rx2 | RFIN1 RFOUT1 RFIN2 RFOUT2 VCC VSS IREF1 IREF2 PD1 PD2 FC1 FC2 GS1 GS2 SAT1 SAT2 |

To make xschem find them, add the folder to its library path in the xschemrc of your project (or in ~/.xschem/xschemrc), with the path of your clone:

```
append XSCHEM_LIBRARY_PATH :/path/to/rostra-lna/symbols
```

tests/test_symbols.py netlists tests/cases/symbols_top.sch, which places one of each, with xschem in batch mode, its own rc file (tests/cases/xschemrc) and an empty HOME, and checks every instance's nets against the `.subckt` line in circuits/.

## Files

| Path | Contents |
|---|---|
| circuits/lna_core.sp | Q1 to Q4, the master mirror, feed resistors, bypass caps, PD and FC switches |
| circuits/lna_filter.sp | RS, RP and CF of the resonator |
| circuits/lna_step.sp | The gain-step switches with their gate and bleed resistors |
| circuits/lna_detect.sp | The overload detector: detector and replica pair, the two threshold taps, comparator and output inverter, power-down switch |
| circuits/coil.sp | Lumped coil of Q 15 at 79 GHz, fixed and ladder loss |
| circuits/rostra_lna.sp | Top level as sections: input, four stages, resonator, output, and the gain step with its DC-block caps |
| circuits/rostra_lna_rx2.sp | The two-channel top level: two lna_chain instances around lna_core2 on one VCC and VSS |
| circuits/lna_core2.sp | The two channels' cores, lna_core twice |
| circuits/lna_ctrl_cosim.sp | The sequencer in ngspice's d_cosim, with kit buffers on pd, fc and gs |
| flow/lna_ctrl/ | The sequencer's design configuration, constraints and scripts for the stock OpenROAD flow |
| layout/ | Layout scripts of lna_core, lna_core2, lna_filter, lna_step and lna_detect, their shared kit helpers, and the cell pictures' script |
| rtl/ | The sequencer, its co-simulation wrapper and its self-checking testbench |
| benches/ | ngspice decks: sp, noise, wakeup, powerdown, function, p1db, their low-gain copies, gs_switch, the two-channel decks rx2_*, the HBM discharges (esd_hbm_vss, esd_hbm_vcc and the two channels' esd_hbm_rfin_pair), the strong drive and recovery (overload, overload_lowgain), the power-down and wake-up edges (supply_edge), the two cores' coupling (core2_coupling with core2_loads), the light mismatch bench of `make yield` (yield), the overload detector on the chain (detect, detect_quiet) and the whole circuit's automatic gain step (auto_function), and each drawn cell's own bench (the detector's is detect_cell) |
| rostra_lna/model.py | The cascade model and its bench, which writes and runs its own decks |
| rostra_lna/ | Python measurement code run after each deck (band figures, four-port figures of two channels, settling, tone fit, noise figure, resonator closed forms), the flow bench's timing and route figures, and the routed netlist with the wire capacitance of the flow's extraction (wireload.py) |
| rostra_lna/stress.py | Every rated device of the simulated netlist, its peak stresses over its ratings and the survival level |
| rostra_lna/overload.py | Recovery of the 79 GHz output and the collector currents after each burst |
| rostra_lna/detect.py, rostra_lna/detect_cell.py | The detector's trip, P1dB and response on the chain's staircases, the automatic step's figures, and the cell's own trips |
| rostra_lna/coupling.py, rostra_lna/yield_bench.py | The two cores' coupling figure, and the light mismatch bench's figures |
| symbols/ | xschem symbols of rostra_lna and rostra_lna_rx2 |
| tests/ | Python tests, with their ngspice decks in tests/cases |
| tools/rs_sweep.py | The resonator's RS sweep |
| tools/datasheet.py | The datasheet's plots and characteristics table |
| tools/yield_table.py | The yield table of `make yield`, from its runs |
| signoff/ | The sign-off configurations (the single channel, its strong-drive runs, the two channels, and each drawn cell), the locked limits and the pending list |
| signoff/attempts/ | The three recorded attempts on each row that stands out of reach (esd_hbm_vcc, rx2_phase_match) |
| crossings/ | The configuration of the crossing corners, run by `make crossings` and not by CI |
| doc/ | Datasheet, architecture, design review, design failures and the plots |

In the wake-up and function benches and the logic's testbench, the sequencer runs as RTL in Icarus through d_cosim. Its bridges stand in for the logic alone, and kit sg13g2_buf_1 cells at transistor level drive PD, FC and GS. The power-down benches run the sequencer's routed netlist from the stock OpenROAD flow (`make flow`, described in rtl/README.md) with the wire capacitance of the flow's own extraction on every net and the clock running, so the leakage of every flip-flop and what the clock moves are counted. Every bench takes the kit's logic cells from their own layouts, extracted by Magic (capacitance only) as the drawn cells are, through the `[[cell]]` entries of the configurations.

## Run times

`bash .ci/run` on a fresh clone of commit a269146, with an empty HOME and ../shared beside it and nothing else on this 8-core machine, took 72 min 5 s of wall time and 495 min of CPU time, against the specification's aim of 30 minutes, which it misses. The single channel's sign-off run ends last. The high-gain strong-drive run at fast_cold is the longest transient of the project (3522 s of CPU), so CI takes about an hour on any number of cores.

CI shares the cores as follows. `make test` runs the Python tests beside every configuration's `signoff run` (Makefile, target signoff). The strong-drive configuration, signoff/rostra_lna_stress.toml, starts its two runs at once at normal priority. Every other configuration runs at nice 5, the single channel's with every core and the others with one or two. signoff starts a run's benches in the order of the rows that use them, the specification's rows first, so the low-gain wake-up comes first among signoff/rostra_lna.toml's own rows. The README's `make` runs its short benches in a fresh clone beside them, four at a time at nice 10, in CI's own session.

The table gives each bench's ngspice CPU time in that run, summed over its corners and samples and read from /proc every 5 s, so runs shorter than 5 s are missed. With 10 to 17 runs on the 8 cores for most of the run, a bench takes longer than alone: the low-gain wake-up at tt took 1133 s of CPU alone (`signoff sim` with the benches of commit 8e07e4c) and 1113 s a corner on average in CI, and the high-gain P1dB bench 544 s alone (`signoff sim` at commit dd39067, the same deck) and 719 s in CI.

| Bench | Runs in CI | CPU time | What it simulates |
|---|---|---|---|
| sp | 4 corners, 10 samples | 1985 s | 88 sweeps of 150 points: the chain, the chain without the branch and the four stages, on three supply feeds, with each coil, in both modes, and the chain over four ground inductances in both modes with each coil |
| noise | 4 corners | 11 s | both coils in both modes |
| wakeup | 4 corners, 10 samples | 321 s | 290 ns with a 50 ps maximum step |
| wakeup_lowgain | 4 corners | 4452 s | 290 ns, with a 79 GHz tone from 64 to 176 ns, during which the step is about 0.2 ps |
| powerdown, powerdown_lowgain | 4 corners each | 860 s, 591 s | 81 ns, 20 ps maximum step, with the routed lna_ctrl at transistor level |
| function, function_lowgain | 4 corners each | 1259 s, 587 s | 120 ns, 5 ps maximum step, about 0.2 ps once the tone is on |
| p1db, p1db_lowgain | tt; tt and fast_cold | 719 s, 1089 s | 8 and 5 levels of 8 ns, trapezoidal with a 0.25 ps maximum step |
| model | 4 corners | 537 s | the six sections both ways in both modes, their .noise at six sources, the chain, and the filter's elements |
| detect | 4 corners | 3424 s | the detector's staircase on the whole chain in both modes |
| detect_quiet, auto_function | fast_cold | 554 s, 468 s | the quiet frame, and two frames of the automatic step |
| overload, overload_lowgain | fast_cold | 3522 s, 2452 s | 219 ns with a -45 dBm tone throughout and three 20 ns bursts (signoff/rostra_lna_stress.toml) |
| supply_edge | 4 corners | 349 s | 60 ns, the chain powered down and woken |
| esd_hbm_vcc, esd_hbm_vss | 4 corners each | 700 s, 64 s | the HBM discharges; three -2 kV runs against VCC stall and stop at 3000 time points |
| rx2_sp, rx2_match, rx2_noise | 4 corners; 10 samples; 4 corners | 156 s, 6 s, 34 s | the two channels' four-ports and noise |
| rx2_wakeup, rx2_powerdown | 4 corners each | 220 s, 754 s | both channels woken by lna_ctrl, and both with the routed lna_ctrl |
| rx2_function | tt | 630 s | 120 ns, channel 2 woken alone, with a 79 GHz tone from 110 ns |
| esd_hbm_rfin_pair | 4 corners | 119 s | the discharge between the two RF inputs |
| cell (signoff/lna_detect.toml) | 3 corners | 526 s | the detector cell's staircases |
| The planted faults' reruns | | 934 s | decoupling_to_vcc (sp), filter_cap_size (model), esd_protection_chain_side (esd_hbm_vss), detect_high_tap_long (cell), ch2_collector_to_ch1 (rx2_match) |
| The README's `make` | tt | 1015 s | its short benches |

signoff stops a run after 30 minutes of wall time unless its bench gives its own limit. The chain's transients with a tone may run for 120 minutes, the strong-drive runs for 180 and the two channels' function bench for 240. The limits stop a hung run and judge nothing of the design. The longest run of the README's `make` beside the sign-off, at nice 10, was the low-gain power-down bench, 19 minutes of wall time for 206 s of CPU.

The benches of the protection and the ratings (overload, overload_lowgain, esd_hbm_vcc, esd_hbm_vss and its planted fault, supply_edge and yield) took 7181 s of CPU in that run, 28.8 % of the 24967 s of ngspice CPU time of the single channel's two configurations, against the 20 % aimed at. The two strong-drive runs take most of it, and the three attempts to make them cheaper without losing their peaks are in doc/failures.md ("CPU time of the strong-drive benches"). The detector's benches on the chain (detect, detect_quiet and auto_function) took 4446 s, 17.8 %, within the 20 % aimed at for them.

# rostra-lna datasheet

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver on IHP SG13G2. It runs from 1.2 V and gives at least 15 dB of gain across the band at every corner of process, supply and temperature, while a resonator between its third and fourth stages takes the strong 55 GHz gain of the chain down. A small sequencer wakes the amplifier from power-down within 34 ns of the frame enable at every corner, so you can duty-cycle it between chirp frames.

For close-in targets the amplifier has a gain-step mode. With GS high its gain drops by 16 to 25 dB over the corners and its input P1dB rises by about as much. The high-gain mode is the amplifier of the specification, and at tt it stays within 0.5 dB of the gain and 0.2 dB of the noise figure that the chain had before the step. The step draws no DC current in either mode.

An overload detector at the output (cell lna_detect) raises SAT when an echo is strong enough to compress the chain, and the sequencer can then wake the next frames in low gain by itself (auto_gs). In low gain the detector compares against a second threshold, so that it tells whether the same echo would compress a high-gain frame.

The amplifier has four common-emitter stages of four npn13G2 units each, with emitter coils, R-C stabilising pairs in series with the bases, and high-pass interstage sections of coils and cap_cmim. Each stage is biased by a current mirror from the reference current at IREF, and each collector coil returns to its own decoupled supply node. The bias has a power-down input (PD) and a fast-charge input (FC) that shorts the bias feed resistors while the base bypass caps charge. The gain step (cell lna_step) closes three NMOS shunt switches to VSS at the interstage nodes N2 and N3, each behind a 600 fF DC-block cap, and at N4. The sequencer lna_ctrl drives PD, FC and GS from the frame enable en and the gain-step request gs_req.

## Block diagram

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

The resonator branch is RS (4.5 ohm of rsil), the coil LF (194 pH), and CF (45 fF of cap_cmim) in parallel with RP (1.69 kohm of rppd). Its impedance is least near 52 GHz and about 59 ohm, inductive, at 79 GHz, so it shunts the 55 GHz signal at N4 and leaves the band nearly untouched.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| RFIN | amplifier | RF input | 50 ohm, a pad of the die (RFIN1 and RFIN2 on the two-channel IP). DC-shorted to VSS by the ESD coil LESD and DC-blocked from the chain by CIN |
| RFOUT | amplifier | RF output | 50 ohm, an on-chip net of the transceiver. Not DC-blocked: the output coil returns to VSS through 50 ohm, so the next stage must be AC-coupled |
| VCC | amplifier and lna_ctrl | supply | 1.2 V |
| VSS | amplifier and lna_ctrl | ground | Ground and substrate |
| IREF | amplifier | input | On-chip net. Reference current, sourced into the pin, which sits at one VBE of the master mirror: 0.89 V at tt, highest at slow_cold (0.96 V) and lowest at slow_hot (0.84 V) with the chain awake (the wakeup bench's last sample at each corner in the CI run of commit d188821) |
| PD | amplifier | input | 1.2 V CMOS. High powers the chain down |
| FC | amplifier | input | 1.2 V CMOS. High shorts the bias feed resistors |
| GS | amplifier | input | 1.2 V CMOS. High selects low gain and the detector's low threshold. Draws no DC current |
| SAT | amplifier | output | 1.2 V CMOS. High while the output is above the overload threshold of the gain mode, low while PD is high. Drives a kit buffer input and about 10 fF (SAT1 and SAT2 on the two-channel IP) |
| clk | lna_ctrl | input | 100 MHz clock, free-running |
| rst_n | lna_ctrl | input | Reset, asserted low asynchronously and released within 2 ns after a rising edge of clk |
| en | lna_ctrl | input | Frame enable, synchronous to clk, settled within 2 ns after each rising edge and still until the next, with no glitch while clk is low |
| gs_req | lna_ctrl | input | Gain-step request for the next frame, synchronous to clk. High requests low gain |
| ch1_en, ch2_en | lna_ctrl | input | Channel enables for the next frame, synchronous to clk. Hold ch1_en high and ch2_en low for the single chain |
| auto_gs | lna_ctrl | input | High lets the overload policy wake the next frames in low gain, synchronous to clk, taken at each wake edge |
| sat1, sat2 | lna_ctrl | input | Each channel's SAT, asynchronous. Tie sat2 low with the single chain |
| pd1, fc1, gs1 | lna_ctrl | output | Drive PD, FC and GS, each through a kit buffer. gs1 is low in power-down and after reset |
| pd2, fc2, gs2 | lna_ctrl | output | The second channel's outputs, left open with the single chain |
| ready | lna_ctrl | output | High from ten clock edges after the wake edge until en falls |
| ovl1, ovl2 | lna_ctrl | output | Each channel's overload flag of the last frame, from the second clock edge after the frame's end until the second edge after the end of the next |

## Absolute maximum ratings

Stresses beyond these can damage the devices of the chain. They come from simulation with the kit's models, which hold no breakdown, judged against the minimum ratings of the SG13G2 Process Specification, not from a test of silicon. Only RFIN (RFIN1 and RFIN2) is a pad. RFOUT, IREF, PD, FC and GS are on-chip nets of the transceiver, and VCC and VSS are its core supply.

| Parameter | Rating | Set by | Run |
|---|---|---|---|
| VCC, powered or powered down | 1.32 V | BVCEO (1.4 V) of every HBT, whose base is held only by its mirror at the power-down and wake-up edges, less the ringing of the 1 nH feed and the collector coils there: the largest VCE over the edges is 1.28 V at 1.26 V, 1.35 V at 1.32 V and 1.38 V at 1.35 V, at fast_cold, the corner that rings most, with the detector on the chain | row vce_edge_max at every corner, and `signoff sim signoff/rostra_lna.toml supply_edge --corner fast_cold --at vdd=1.26,1.30,1.32,1.35` |
| RF input power at RFIN, awake, either gain mode | +5 dBm at 77 GHz | every device within its rating at +5 dBm | rows survival and lowgain_survival at fast_cold, `make stress` at tt and slow_hot |
| HBM at RFIN against VSS, and from RFIN1 into RFIN2 | 2 kV, both polarities | LESD, 1.22 A peak | rows esd_hbm_vss and esd_hbm_rfin_pair at every corner |
| HBM at RFIN against VCC | not rated | the transceiver's supply clamp (below) | row esd_hbm_vcc, open |
| Junction temperature | 125 C | the specification's temperature range, to which every row is held | every row |

The HBM ratings assume the transceiver's VCC to VSS clamp, which the benches stand in with the kit's core supply pad cell sg13g2_IOPadVdd of the sg13g2_io library. Against VCC the whole discharge crosses that clamp, which holds the rails 3.5 to 7.5 V apart at 0.5 to 1.2 A, and the chain's devices are overstressed (stress ratio 2.5 to 4.6 over the corners). A clamp that holds the rails within about 1 V at 1.2 A, with a diode from VSS to VCC for the positive polarity, is needed before RFIN can be rated against VCC.

LESD must carry the discharge's peak of 1.33 A at 2 kV. The kit states current densities for long-term electromigration only (16 mA/um for TopMetal2, section "Maximum Current Densities" of the SG13G2 Process Specification, 11 years at 105 C), which asks for 83 um of TopMetal2, or about 43 um of TopMetal2 and TopMetal1 stacked. The kit has no pulse or ESD current rule, so that width is a bound from the long-term rule.

Peak device stresses with +5 dBm at 77 GHz at RFIN on the awake chain, once the 20 ns burst has settled (its last 15 ns), on the 1 nH feed, with the detector on the chain. Device names are those of the extracted cells: Q4 is a unit of stage 4, CS4 stage 4's coupling cap, the N2 stack's upper device is XM2A of lna_step, QD, MGP and MH are the detector's tap transistor, GS inverter PMOS and thick-oxide supply switch.

| Quantity | Rating | High gain, fast_cold | Low gain, fast_cold |
|---|---|---|---|
| Reverse VBE | 1.0 V | 0.60 V (Q4) | none: every VBE stays forward (-0.13 V in QD) |
| VCB | 3.8 V | 2.85 V (Q4) | 1.75 V (Q4) |
| VCE of an awake stage, base held at low impedance | BVCEO 1.4 V not applied | 2.84 V (Q4) | 2.42 V (Q4) |
| Across a cap_cmim | 15 V | 2.59 V (CS4) | 2.27 V (CS4) |
| Thin-oxide MOS gate-source or gate-drain | 1.65 V | 1.26 V (MGP) | 1.63 V (the N2 stack's upper device) |
| Thin-oxide MOS drain-source | 2.0 V | 1.84 V (the N2 stack's upper device) | 1.26 V (the GS buffer's NMOS) |
| Thick-oxide MOS gate-source or gate-drain | 3.3 V | 1.25 V (MH) | 1.25 V (MH) |
| Thick-oxide MOS drain-source | 5.3 V | 0.03 V (MH) | 0.03 V (MH) |
| Worst peak over its rating | 1 | 0.921 | 0.985 |

The thick-oxide ratings are the SG13G2 Process Specification's for HV-NMOS and HV-PMOS: VGS at most 3.3 V, stated there for gates of at least 0.6 um and 0.5 um and applied as it stands to the detector's 0.45 um switches, and BVDSS at least 5.3 V. The fast_cold figures come from the benches overload and overload_lowgain in the CI run of commit 33161df, whose raw files were read, where the rows survival and lowgain_survival read +10 dBm and +5 dBm, with a worst peak over its rating of 0.966 at +10 dBm in high gain and 1.002 in low gain (the N2 stack's upper gate at 1.654 V). Each class's device at +5 dBm is from the stress measurement run again on that run's raw file over the +5 dBm window alone (`build/venv/bin/python -m rostra_lna.post stress DIR --raw drive=stress.raw --stop 219e-9 --window dbm5=80e-9:95e-9`). At tt and slow_hot, with the detector, at +5 dBm the worst peak over its rating is 0.799 at tt and 0.689 at slow_hot in high gain, and 0.937 at tt and 0.874 at slow_hot in low gain, and at +10 dBm stage 1's base-emitter goes 1.38 V in reverse at tt and 1.46 V at slow_hot in high gain, and 1.34 V at slow_hot in low gain, beyond BVEBO (`make stress STRESS_JOBS=4` at commit e13d040). Before the detector these read 0.798, 0.694, 0.937 and 0.874 at +5 dBm, and 1.35, 1.46 and 1.34 V at +10 dBm. At +10 dBm in low gain the N2 stack's upper gate reaches 1.654 V at fast_cold, so the input is rated at +5 dBm in both modes. The collectors of the awake stages swing above BVCEO, which is common practice for a stage whose base is held at a low impedance by its shunt coil to a decoupled node, and their VCB stays within BVCBO.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VCC | 1.2 V +-5 % (1.14 to 1.26 V) |
| Supply feed | Every figure below was taken with VCC fed through 1 nH and 0.3 ohm. The S-parameter figures are the worst over feeds of 0, 100 pH and 1 nH |
| Ground | At most 1 pH of inductance common to the input's and the output's ground returns |
| Reference current IREF | 2.4 mA, from a current source of high output impedance, off in power-down. The source must hold 2.4 mA with the pin at its highest VBE, 0.96 V at slow_cold, from the lowest supply of 1.14 V, which leaves it 0.18 V. A reference that leaves saturation there lowers every stage's current and the gain |
| Temperature | -40 to 125 C |
| Clock | 100 MHz, 50 ps edges through 50 ohm in the benches |
| Reset in power-down | rst_n high. While rst_n is held low the clock runs through the gate to every register, and the supply current is 86.7 uA at ff, 125 C and 1.26 V (a copy of the powerdown bench with rst_n held low, `signoff sim` at commit 3766816) |
| RF source and load | 50 ohm |

The corners are tt (27 C, 1.2 V), slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 125 C) and fast_cold (ff, 1.26 V, -40 C). The slow corners take the kit's worst-case resistors, capacitors and HBTs, and the fast one the best case.

### Ground

With about 30 dB of gain at 79 GHz, any inductance that the chain's VSS shares with the ground of RFIN, RFOUT, the supply and the reference feeds the output current back to the input. The sp bench of `signoff run signoff/rostra_lna.toml` inserts a common inductance LG of 0.5, 1, 2 and 5 pH between the chain's VSS and that shared ground, with each coil model, and finds the largest LG up to which k stays above 1, |Delta| below 1 and S11 at or below -6 dB (row ground_tolerance, and ground_tolerance_ph_high and ground_tolerance_ph_low in each corner's sp/CORNER/post.log).

| Corner | High gain | Low gain |
|---|---|---|
| tt | 2 pH | 5 pH |
| slow_cold | 2 pH | 5 pH |
| slow_hot | 5 pH | 5 pH |
| fast_cold | 1 pH | 5 pH |

fast_cold, with the most gain, sets the limit. There 2 pH in high gain leaves k at 0.50 and S11 at -3.1 dB. You must keep the inductance shared by the input's and the output's ground returns below 1 pH, for example by joining the grounds of RFIN and RFOUT to the ground plane at one point beside the chain.

## Sequencing

The sequencer registers en on the rising edge of clk. At the first edge after en rises (the wake edge), pd falls, fc rises and gs takes the value of gs_req. fc falls one clock later, and ready rises ten edges after the wake edge. gs holds its value for the whole frame, so a change of gs_req inside a frame does not reach GS and takes effect at the next wake edge. At the first edge after en falls, pd rises and fc, gs and ready fall, so the chain is never in low gain while powered down. After rst_n rises, the sequencer needs two clock edges before it registers en.

| Event | Time |
|---|---|
| en rises to pd falls and gs takes gs_req | up to one clock period (10 ns) |
| fc high | one clock period |
| en rises to every collector current within 2 % of its final value, high gain | 31.1 ns at tt, 33.8 ns at fast_cold |
| en rises to every collector current within 2 % and the 79 GHz tone within 0.5 dB, low gain | 19.7 ns at tt, 27.6 ns at fast_cold |
| en rises to ready | ten to eleven clock periods (100 to 110 ns) |
| en falls to pd rises and gs falls | up to one clock period |

The wake-up figures come from the wakeup and wakeup_lowgain benches of `signoff run signoff/rostra_lna.toml`, with the sequencer as RTL in Icarus through ngspice's d_cosim (its clock gate from the kit's Verilog model), the three kit buffers at transistor level, and the chain's core, resonator and step cells extracted. Both benches raise en 0.5 ns after a clock edge, so the wake edge comes 9.5 ns after en. The low-gain bench also carries a -40 dBm tone at 79 GHz. The collector currents through a wake-up at tt are shown below (wakeup bench of the same run). The currents rise while FC is high and approach their final values from below once it opens. Stage 3's current is the last to come within 2 %, about 22 ns after the wake edge. Note that ready is a clock count that comes nearly 80 ns after the currents have settled, so you can use the amplifier before ready if your frame timing needs it. With the routed sequencer on VCC, each clock edge rings the supply through its feed and moves every awake collector current outside the 2 % band for a moment, all through the frame. The wake-up figure judges the settling of the bias between clock edges, and these benches, whose sequencer draws no current from VCC, do not show that ripple.

![Collector currents through a wake-up](wakeup.png)

If you drive GS directly instead of through lna_ctrl, you can step the gain inside a frame. In `signoff sim signoff/rostra_lna.toml gs_switch --corner tt`, with the chain awake, a -40 dBm tone at 79 GHz and GS driven by a kit sg13g2_buf_1, the output tone settles within 0.5 dB of its new amplitude 2.03 ns after GS crosses half the supply on its way up and 0.41 ns after it crosses on its way down, with the detector on the chain (commit 33161df). The step in that run is 22.0 dB. The plot below is drawn from the same run.

![Output tone through a GS pulse at tt](gs_switch.png)

### Overload flags and the automatic gain step

Each channel's flag is set by its SAT at any time while the channel is awake and ready is high, so a pulse of 2 ns or one in the last clock cycle of the frame is kept, and the wake-up before ready never sets it. The flag is cleared at the next wake edge. The clock runs for three more edges after the frame's end, and ovl1 and ovl2 show the flags from the second of them. With auto_gs high at the wake edge, the channels wake in low gain while the policy holds: a frame in which any awake channel saw overload starts the hold, and four quiet low-gain frames in a row (HOLD_FRAMES) end it, as does a quiet high-gain frame. Both channels always take the same decision, so their gain and phase match holds. gs_req still forces low gain, and with auto_gs low the sequencer behaves as before. A steady close-in echo therefore compresses exactly one high-gain frame, the first. Keep en low for at least four clock periods between frames, or the next frame wakes before the ended frame's flags are taken.

![Two frames of the automatic gain step at fast_cold](auto_step.png)

The plot comes from the auto_function bench of the sign-off run at fast_cold in the CI run of commit 33161df: the whole circuit with the sequencer in d_cosim, an echo 6 dB above the trip in each frame (gated with the frames, as an echo lasts only while the transmitter chirps), and frame 2 woken in low gain by itself.

## Electrical characteristics

The table lists every row of the specification and of the project, with its least, typical (tt) and greatest figure over the corners that the row is run at. A row of mismatch samples has no typical figure. Source says which netlist the figure comes from: the drawn core, resonator, gain-step and detector cells and the kit's logic cells, each extracted by Magic (capacitance only) from its layout, with the coils and section passives as their lumped models, the kit's supply pad cell from its SPICE netlist in the HBM benches, the cascade model, or the logic itself. The table is written by tools/datasheet.py from the last run of each configuration, here the CI run of commit a269146. Every row is met except the two channels' phase match over the mismatch samples and the HBM discharge into RFIN with VCC grounded (esd_hbm_vcc), which signoff/pending lists with three recorded attempts each (see Limitations and Absolute maximum ratings), and the stretch row of the input P1dB, which gates nothing.

<!-- characteristics: written by tools/datasheet.py from the values.csv of each configuration's last run -->
| Parameter | Limit | Least | Typical | Greatest | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 | 18.1 | 26.6 | 33 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S11, greatest over 76 to 81 GHz, with the lumped input match | at most -6 | -24.6 | -18.8 | -15.1 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 | 15.1 | 21.7 | 28.1 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k, least over 1 to 150 GHz | at least 1 | 13.6 | 26.6 | 69.5 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\|, greatest over 1 to 150 GHz | at most 1 | 0.794 | 0.795 | 0.806 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Noise figure at 79 GHz, from .noise | at most 8 | 2.84 | 4.22 | 6.37 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Wake-up, from the enable edge until every collector current is within 2 % of its final value | at most 100 | 25.5 | 31.3 | 34 | ns | extracted cells | `signoff run signoff/rostra_lna.toml` |
| DC power once awake | at most 32 | 24.5 | 24.5 | 24.5 | mW | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Current into the supply pin when powered down, with the bench reference off | at most 5 | 0.155 | 0.75 | 3.52 | uA | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Gain of a 79 GHz tone after the logic wakes the chain, typical corner | at least 15 | 27.2 | 27.2 | 27.2 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Gain of a 79 GHz tone after the logic wakes the chain | at least 15 | 18.8 | 27.2 | 33.4 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21, least over 76 to 81 GHz, in each mismatch sample | at least 15 | 26.5 |  | 27.1 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz, in each mismatch sample | at least 8 | 20 |  | 23.2 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|S21 of the model less S21 of the transistors\| at 79 GHz | at most 1.5 | 0.0221 | 0.0323 | 0.0429 | dB | model, from sections of the extracted core, filter and step | `signoff run signoff/rostra_lna.toml` |
| Failed checks of the control logic's self-checking bench | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | `signoff run signoff/rostra_lna.toml` |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | `signoff run signoff/rostra_lna.toml` |
| Worst setup slack of the routed control logic, slow and fast corners, 5 % derate | at least 0 | 0.906 | 0.906 | 0.906 | ns | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Worst hold slack of the routed control logic, slow and fast corners, 5 % derate | at least 0 | 0.105 | 0.105 | 0.105 | ns | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Violations left after detailed routing of the control logic | at most 0 | 0 | 0 | 0 |  | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Input 1 dB compression point at 79 GHz | at least -25 (stretch) | -25.2 | -25.2 | -25.2 | dBm | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Wake-up in low gain, from the enable edge until every collector current is within 2 % of its final value and the 79 GHz output tone within 0.5 dB of its settled amplitude | at most 100 | 19.7 | 19.7 | 27.8 | ns | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Input level at 79 GHz at which SAT rises on the awake high-gain chain, less the input P1dB of the same staircase | at least -6 and at most 0 | -4.69 | -3.79 | -0.732 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Input level at 79 GHz at which SAT rises on the awake low-gain chain, less the high-gain input P1dB of the same run | at least -15 and at most 0 | -5.99 | -4.55 | -2.95 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| From the start of a level 2 to 3 dB above the high-gain trip, after no input, until SAT rises | at most 20 | 0.677 | 1.07 | 2.14 | ns | extracted cells | `signoff run signoff/rostra_lna.toml` |
| 1 if SAT reaches half the supply in a 120 ns frame from the wake edge, with a -40 dBm tone in high gain or with no input in either mode | at most 0 | 0 |  | 0 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Gain of the echo in frame 2, which the sequencer wakes in low gain after the echo set the flag in frame 1 | at least 0 | 8.33 |  | 8.33 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Gain of the echo in frame 2 less the low-gain small-signal gain of a -45 dBm tone in the same frame, either sign | at most 1 | 0.0283 |  | 0.0283 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| 1 if GS rises in frame 1, which must wake in high gain | at most 0 | 0 |  | 0 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Largest VCE of any HBT from the power-down edge on and through the wake-up edge, on the 1 nH feed at the corner's supply (BVCEO 1.4 V) | at most 1.4 | 1.14 | 1.2 | 1.28 | V | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Input 1 dB compression point at 79 GHz in low gain | at least -15 | -7.9 | -5.35 | -5.35 | dBm | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Gain of a 79 GHz tone after the logic wakes the chain in low gain | at least 0 | 2.3 | 5.53 | 8.21 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 1's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.12 | 1.18 | 1.34 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 1's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.919 | 0.933 | 0.943 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 2's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.11 | 1.18 | 1.3 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 2's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.878 | 0.878 | 0.884 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 3's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.14 | 1.26 | 1.52 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 3's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.877 | 0.894 | 0.911 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 4's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.16 | 1.32 | 1.64 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 4's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.928 | 0.943 | 0.953 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 55 GHz without the resonator branch less S21 with it, worst coil and supply feed | at least 8 | 14.9 | 17.3 | 17.3 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Least S21 over 76 to 81 GHz without the resonator branch less that with it, worst coil and supply feed | at most 2 | -0.558 | -0.333 | 0.00194 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Largest output tone away from 79 GHz, relative to the 79 GHz tone | at most -15 | -61.7 | -46.4 | -37.3 | dBc | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Wake-up in each mismatch sample, from the enable edge until every collector current is within 2 % of its final value | at most 100 | 30.7 |  | 32 | ns | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz of the cascade model, whose resonator is the closed form of the elements measured at the corner | at least 8 | 18 | 24.5 | 30.4 | dB | model, from sections of the extracted core, filter and step | `signoff run signoff/rostra_lna.toml` |
| \|S21 of the model less S21 of the transistors\| at 79 GHz in low gain | at most 1.5 | 0.0413 | 0.0491 | 0.0532 | dB | model, from sections of the extracted core, filter and step | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz in high gain less S21 in low gain, least over coils and supply feeds | at least 15 | 16.5 | 21.6 | 25.1 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz in high gain less S21 in low gain, in each mismatch sample | at least 15 | 21.4 |  | 22.5 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 in low gain, least over 76 to 81 GHz | at least 0 | 1.94 | 5.22 | 7.9 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S11 in low gain, greatest over 76 to 81 GHz | at most -6 | -18.5 | -15 | -12.8 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of the chain in low gain, least over 1 to 150 GHz | at least 1 | 1712 | 2498 | 3043 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of the chain in low gain, greatest over 1 to 150 GHz | at most 1 | 0.792 | 0.793 | 0.805 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Rollett k of each stage's own two-port in low gain, least over the four stages and 1 to 150 GHz | at least 1 | 1.12 | 1.18 | 1.34 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of each stage's own two-port in low gain, greatest over the four stages and 1 to 150 GHz | at most 1 | 0.928 | 0.943 | 0.953 |  | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz in low gain | at least 8 | 9.63 | 13.2 | 16.7 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Noise figure at 79 GHz in low gain, from .noise | at most 15 | 9.22 | 11.5 | 13.8 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 in high gain, least over 76 to 81 GHz, within 0.5 dB of the 26.8 dB signed off before the step | at least 26.3 | 26.6 | 26.6 | 26.6 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Noise figure at 79 GHz in high gain, within 0.2 dB of the 4.41 dB signed off before the step | at most 4.6 | 4.22 | 4.22 | 4.22 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Current into the supply pin when powered down with gs_req high, with the bench reference off | at most 5 | 0.156 | 0.754 | 3.54 | uA | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Largest common ground inductance of 0.5, 1, 2 and 5 pH up to which k > 1, \|Delta\| < 1 and S11 <= -6 dB hold in both modes, worse coil | at least 1 | 1 | 2 | 2 | pH | extracted cells | `signoff run signoff/rostra_lna.toml` |
| S21 on the light bench (1 nH feed, fixed-loss coil), least over 76 to 81 GHz, in each mismatch sample | at least 15 | 26.5 |  | 27.1 | dB | extracted cells | `signoff run signoff/rostra_lna.toml` |
| Worst peak voltage of any device of the chain over its rating, +2 kV and -2 kV HBM into RFIN, VSS grounded, VCC on the supply clamp | at most 1 | 0.0436 | 0.0442 | 0.0449 |  | extracted cells, the kit's supply pad cell from its SPICE | `signoff run signoff/rostra_lna.toml` |
| Worst peak voltage of any device of the chain over its rating, +2 kV and -2 kV HBM into RFIN, VCC grounded, VSS on the supply clamp | at most 1 |  |  |  |  | not measured | `signoff run signoff/rostra_lna.toml` |
| Greatest of 0, +5 and +10 dBm at 77 GHz for which every device holds its rating once a 20 ns burst has settled at RFIN, high gain | at least 5 | 10 |  | 10 | dBm | extracted cells | `signoff run signoff/rostra_lna_stress.toml` |
| Greatest of 0, +5 and +10 dBm at 77 GHz for which every device holds its rating once a 20 ns burst has settled at RFIN, low gain | at least 5 | 5 |  | 5 | dBm | extracted cells | `signoff run signoff/rostra_lna_stress.toml` |
| From the end of each burst until the 79 GHz output is within 1 dB of its settled amplitude and every collector current within 2 % of its value before the first burst, high gain | at most 50 | 41.9 |  | 41.9 | ns | extracted cells | `signoff run signoff/rostra_lna_stress.toml` |
| From the end of each burst until the 79 GHz output is within 1 dB of its settled amplitude and every collector current within 2 % of its value before the first burst, low gain | at most 50 | 41.1 |  | 41.1 | ns | extracted cells | `signoff run signoff/rostra_lna_stress.toml` |
| Worst \|Ick / (2 IREF) - 1\| over the four stages, PD and FC low | at most 10 | 2 | 3.01 | 7.3 | % | extracted cell | `signoff run signoff/lna_core.toml` |
| Worst error of the drawn branch's \|Z\| (RS, LF with its RL, CF in parallel with RP, and the cell's capacitance at TOP and LA) against the closed form of the cell's own measured elements, at 55 and 79 GHz | at most 2 | 0.666 | 0.694 | 0.714 | % | extracted cell | `signoff run signoff/lna_filter.toml` |
| On-resistance of the N3 switch at 79 GHz, GS high | at most 30 | 16 | 18.7 | 24.5 | ohm | extracted cell | `signoff run signoff/lna_step.toml` |
| Level at 79 GHz into 50 ohm at which SAT rises, GS low | at least -2.7 and at most -0.5 | -1.62 | -1.62 | -1.37 | dBm | extracted cell | `signoff run signoff/lna_detect.toml` |
| Level at 79 GHz into 50 ohm at which SAT rises, GS high | at least -30.7 and at most -21.9 | -25.8 | -25.1 | -24.2 | dBm | extracted cell | `signoff run signoff/lna_detect.toml` |
| Supply current of the detector cell with PD low | at most 1000 | 247 | 315 | 402 | uA | extracted cell | `signoff run signoff/lna_detect.toml` |
| abs(S21 of channel 1 less S21 of channel 2) at 79 GHz, both awake in high gain | at most 0.5 | 0.0191 |  | 0.486 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Difference of the two channels' S21 phases at 79 GHz | at most 5 | 0.666 |  | 19.9 | deg | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| In-band S21 of each channel less the transmission from either channel's input to the other's output, least over 76 to 81 GHz, both awake in high gain, ideal ground, worse coil | at least 40 | 72.4 | 90.9 | 109 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Largest common ground inductance of 0.25, 0.5, 1 and 2 pH up to which the even-mode two-port keeps k above 1, abs(Delta) below 1 and S11 at most -6 dB, worse coil | at least 0.5 | 0.5 | 1 | 2 | pH | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| S21 of each channel, least over 76 to 81 GHz | at least 15 | 18.1 | 26.6 | 33 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| S11 of each channel, greatest over 76 to 81 GHz | at most -6 | -24.5 | -18.8 | -15.1 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| S21 at 79 GHz less S21 at 55 GHz of each channel | at least 8 | 15 | 21.7 | 28.1 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Rollett k of each channel's two-port, the other channel's ports in 50 ohm, least over 1 to 150 GHz | at least 1 | 13.6 | 26.6 | 69.5 |  | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| abs(Delta) of each channel's two-port, greatest over 1 to 150 GHz | at most 1 | 0.794 | 0.795 | 0.806 |  | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| S21 at 79 GHz in high gain less S21 in low gain, each channel | at least 15 | 16.5 | 21.6 | 25.1 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Noise figure of each channel at 79 GHz, from .noise | at most 8 | 2.84 | 4.22 | 6.37 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Gain of a 79 GHz tone in channel 2 after the logic wakes channel 2 alone, channel 1 left asleep | at least 15 | 27.2 | 27.2 | 27.2 | dB | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Wake-up of both channels, from the enable edge until every collector current of both is within 2 % of its final value | at most 100 | 25.4 | 31.2 | 33.8 | ns | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Current into the supply pin with both channels powered down and both references off, routed sequencer | at most 5 | 0.168 | 0.781 | 3.63 | uA | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| DC power with both channels awake, supply and both references | at most 64 | 48.9 | 48.9 | 48.9 | mW | extracted cells | `signoff run signoff/rostra_lna_rx2.toml` |
| Worst peak voltage of any device of either chain over its rating, +2 kV and -2 kV HBM from RFIN1 into RFIN2, every other pin floating | at most 1 | 0.0436 | 0.0442 | 0.0449 |  | extracted cells, the kit's supply pad cell from its SPICE | `signoff run signoff/rostra_lna_rx2.toml` |
| Transmission at 79 GHz from each channel's stage-4 collector to each base of the other channel, worst of the eight pairs, every pin loaded as in the chain | at most -60 | -154 | -153 | -153 | dB | extracted cell | `signoff run signoff/lna_core2.toml` |
<!-- end of characteristics -->

## Gain step

GS high closes the three shunt switches. The step is placed after stage 1 and before stage 4, so every later stage sees the attenuated signal and the input P1dB rises by about the step. The switches carry no current in either mode and leave the bias untouched. The step is least at slow_hot, where the switches' on-resistance rises and the chain has the least gain, and greatest at fast_cold.

| Figure | High gain, tt | High gain, worst | Low gain, tt | Low gain, worst |
|---|---|---|---|---|
| S21 at 79 GHz, high less low | | | 21.6 dB | 16.5 dB (slow_hot) |
| S21, least over 76 to 81 GHz | 26.6 dB | 18.1 dB (slow_hot) | 5.2 dB | 1.9 dB (slow_hot) |
| S11, greatest over 76 to 81 GHz | -18.8 dB | -15.1 dB (fast_cold) | -15.0 dB | -12.8 dB (fast_cold) |
| S21 at 79 GHz less S21 at 55 GHz | 21.7 dB | 15.1 dB (slow_hot) | 13.2 dB | 9.6 dB (slow_cold) |
| Noise figure at 79 GHz | 4.2 dB | 6.4 dB (slow_hot) | 11.5 dB | 13.8 dB (slow_hot) |
| Input P1dB at 79 GHz | -25.2 dBm | -30.6 dBm (fast_cold) | -5.4 dBm | -7.9 dBm (fast_cold) |
| Gain of a 79 GHz tone after wake-up | 27.2 dB | 18.8 dB (slow_hot) | 5.5 dB | 2.3 dB (slow_hot) |
| Ground inductance held | 2 pH | 1 pH (fast_cold) | 5 pH | 5 pH |

The figures come from `signoff run signoff/rostra_lna.toml` in the CI run of commit 33161df (the low-gain ground inductance from the CI run of commit 014e550), except the input P1dB. Its tt figures and the low-gain figure at fast_cold come from the CI run of commit d188821, and the high-gain figure at fast_cold, which the sign-off runs at tt alone, from `signoff sim signoff/rostra_lna.toml p1db --corner fast_cold` at commit 72141aa. The detect bench's staircase reads -30.2 dBm there. In high gain a strong echo compresses the chain about 5 dB earlier at fast_cold than at tt, and the tt figure is 0.2 dB short of the stretch row's -25 dBm. In low gain the input P1dB moves up by 19.8 dB at tt.

## Overload detector

The detector trips at a fixed level at RFOUT, about -1.6 dBm in high gain and -25.1 dBm in low gain on the extracted cell at tt, so it trips at the right input level at every corner although the gain moves by 15 dB. The rows below come from the detect bench, which steps the awake chain's input at 79 GHz in 1 dB and then quarter-dB levels and takes the input P1dB from the same staircase (bench detect of `signoff run signoff/rostra_lna.toml` at each corner in the CI run of commit 33161df, with the drawn cells extracted).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Trip less input P1dB, high gain | -6 to 0 dB | -3.79 dB | -3.28 dB | -0.73 dB | -4.69 dB |
| Low-gain trip less high-gain input P1dB | -15 to 0 dB | -4.55 dB | -5.79 dB | -5.99 dB | -2.95 dB |
| Trip, available at RFIN, high gain | | -28.4 dBm | -26.7 dBm | -18.9 dBm | -34.9 dBm |
| Trip, available at RFIN, low gain | | -29.2 dBm | -29.2 dBm | -24.2 dBm | -33.2 dBm |
| Response, no input to 2 to 3 dB above the trip | at most 20 ns | 1.07 ns | 1.00 ns | 2.14 ns | 0.68 ns |

SAT stays low through a 120 ns frame from the wake edge with a -40 dBm tone in high gain and with no input in either mode at fast_cold (sign-off run), tt and slow_hot (`make detect`). In the whole circuit with the sequencer, an echo 6 dB above the trip in frame 1 makes frame 2 wake in low gain by itself at fast_cold, tt and slow_hot, where frame 2's echo has a gain of 8.33, 5.67 and 2.48 dB, within 0.03, 0.04 and 0.04 dB of the low-gain small-signal gain (bench auto_function; fast_cold from the sign-off run, tt and slow_hot from `make detect`). The detector draws about 0.3 mA awake and 26 nA powered down at ff, 125 C and 1.26 V (cell bench, schematic).

Note that the low-gain threshold is a shift of about 1.2 mV between the detector and its replica, while the kit's mismatch model gives each npn13G2 unit's area a 10 % sigma, about 3.7 mV of sigma between the two. Over 20 mismatch samples of the extracted cell at tt (`make detect-mismatch`), 7 held SAT high at the lowest level of the low-gain staircase, -28.5 dBm at RFOUT, 7 never tripped up to -22.5 dBm, 5 tripped between -28.4 and -22.6 dBm, and one gave no figure, as ngspice found no operating point for its transient; the high-gain trip of those 5 lay between -1.62 and -1.38 dBm. A part like that keeps the automatic step in low gain. Use auto_gs only with the low threshold trimmed or its offset cancelled, or read ovl1 and ovl2 in high-gain frames alone.

## Two receive channels

rostra_lna_rx2 holds two receive channels on one VCC pin and one VSS pin, for a MIMO radar that forms its beams from the phase differences between its receive channels. Each channel is the single channel's chain, with its own decoupled collector nodes, resonator and gain step, and the two active cores are drawn as one cell, lna_core2, in the same orientation inside a VSS guard. Each channel has its own reference, master mirror and PD, FC and GS pins, so a frame can wake either channel alone or both.

```
RFIN1 --> chain 1 --> RFOUT1          RFIN2 --> chain 2 --> RFOUT2
             |                                     |
             +-- lna_core2: core 1 | VSS guard | core 2 --+
IREF1, PD1, FC1 --> core 1    IREF2, PD2, FC2 --> core 2    GS1, GS2 --> each chain's lna_step
VCC --> every stage of both channels through its own RDk     VSS: one net for both channels
en, ch1_en, ch2_en, gs_req --> lna_ctrl --> pd1, fc1, gs1, pd2, fc2, gs2
```

| Port | Direction | Description |
|---|---|---|
| RFIN1, RFIN2 | RF input | 50 ohm, pads of the die, each DC-shorted to VSS by its channel's ESD coil LESD and DC-blocked from the chain by CIN |
| RFOUT1, RFOUT2 | RF output | 50 ohm, not DC-blocked |
| VCC, VSS | supply | 1.2 V and ground, shared by both channels and lna_ctrl |
| IREF1, IREF2 | input | 2.4 mA each, from two matched outputs of one reference, off in power-down |
| PD1, PD2, FC1, FC2, GS1, GS2 | input | 1.2 V CMOS, each channel's power-down, fast-charge and gain step, from lna_ctrl's pd1 to gs2 |

| Condition | Value |
|---|---|
| Supply | One VCC pin for both channels, 1.2 V +-5 %. Every figure was taken with VCC fed through one 1 nH and 0.3 ohm, and the S-parameter figures are the worst over feeds of 0, 100 pH and 1 nH |
| References | IREF1 and IREF2, 2.4 mA each, from two matched outputs of one reference with high output impedance, both off in power-down |
| Ground | Less than 0.04 pH common to the two channels' ground returns for 40 dB of isolation, and less than 1 pH common to one channel's input and output returns |
| Coils | Less than 0.04 pH of mutual inductance between any coil of one channel and any coil of the other |

At the wake edge the sequencer takes ch1_en, ch2_en and gs_req, and they hold for the whole frame. An awake channel k has pdk low, fck high for one clock period and gsk equal to the registered gs_req. A channel whose enable was low stays powered down, with fck and gsk low. ready rises ten edges after the wake edge in every frame, also in one that wakes no channel.

The channels match to within 0.01 dB and 0.01 degrees with nominal devices at every corner, because both cores are drawn alike and extract with the same capacitance on every net. The reference currents come from ideal sources in every bench, so the gain match below is that of the amplifier alone. A 1 % difference between IREF1 and IREF2 moves the gain difference by about 0.02 dB and the phase difference by about 0.3 degrees (a 5 % change of channel 2's master mirror, in a deck outside the project at tt). The phase match over mismatch is not met (see Limitations), so a receiver that forms beams must calibrate the phase between the channels.

| Figure | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Isolation between the channels, 76 to 81 GHz, ideal ground | at least 40 dB | 90.9 dB | 72.4 dB | fast_cold |
| Gain match at 79 GHz, nominal and 10 mismatch samples at tt | at most 0.5 dB | 0.00 dB | 0.49 dB | tt sample 6 |
| Phase match at 79 GHz, nominal and 10 mismatch samples at tt | at most 5 deg | 0.00 deg | 19.9 deg | tt sample 6, not met |
| Even-mode ground inductance held | at least 0.5 pH | 1 pH | 0.5 pH | fast_cold |
| DC power, both channels awake | at most 64 mW | 48.2 mW | | tt only |
| Power-down current, both channels, 125 C, 1.26 V | at most 5 uA | 0.78 uA | 3.63 uA | fast_cold |
| Wake-up of both channels | at most 100 ns | 31.0 ns | 33.6 ns | fast_cold |
| Gain of channel 2 woken alone, 79 GHz tone | at least 15 dB | 27.3 dB | | tt only |

Each channel also meets the single channel's S21, S11, rejection, stability, noise and gain-step rows at every corner (the characteristics table above). With channel 1 asleep in a frame that wakes channel 2, a tone at RFIN1 comes out of RFOUT1 36.0 dB down. The figures come from `signoff run signoff/rostra_lna_rx2.toml` in the CI run of commit 33161df, the power-down current from the CI run of commit d188821 with the kit cells extracted and the routed wires, with lna_core2, lna_filter and lna_step extracted and VCC fed through one 1 nH and 0.3 ohm.

### Ground of two channels

Both channels return to one VSS. Any inductance LG that the two channels share carries one channel's output current into the other's input, and the isolation falls as LG grows:

| Corner | 0.05 pH | 0.1 pH | 0.5 pH | 1 pH |
|---|---|---|---|---|
| tt | 44.9 dB | 38.8 dB | 24.5 dB | 18.0 dB |
| slow_cold | 45.9 dB | 39.8 dB | 25.5 dB | 19.1 dB |
| slow_hot | 52.5 dB | 46.5 dB | 32.4 dB | 26.2 dB |
| fast_cold | 38.6 dB | 32.6 dB | 18.1 dB | 11.3 dB |

For 40 dB of isolation at every corner you must keep the inductance common to the two channels' ground returns below 0.04 pH, and the mutual inductance between any coil of one channel and any coil of the other below the same 0.04 pH (a coupling factor of 4e-4 between two 100 pH coils). Give each channel's RF grounds their own path to the ground plane. When identical antennas drive both inputs in phase, both output currents cross the shared inductance, and the pair stays stable and matched up to 0.5 pH at fast_cold and 1 pH at tt (row rx2_ground_tolerance).

![S21 of each channel and the transmission between channels at the corners](rx2_sparameters.png)

![Drawn lna_core2](lna_core2.png)

## Yield

`make yield` runs 100 mismatch samples of the single channel at tt, slow_hot and fast_cold, and 100 samples of the two channels' gain and phase match at tt. Each sample draws every device's mismatch from the kit's mismatch libraries, and its number in the table is its seed. The single channel runs on the light bench benches/yield.sp, which simulates the chain with its cells extracted on the 1 nH supply feed with the fixed-loss coil, in both gain modes from 1 to 150 GHz, and its .noise at 79 GHz in high gain. The two channels run on the match bench of their sign-off. The table below was written by tools/yield_table.py from `make yield` on the circuits of commit 2444955 (LESD at the input and the N2 stack of 10 and 48 um), which took 4 min 49 s of wall time and 9 min 2 s of CPU time on this 8-core machine, two ngspice runs at a time beside other runs.

| Figure | Limit | Corner | Mean | Sigma | Worst (sample) | Beyond the limit |
|---|---|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 dB | tt | 26.70 | 0.277 | 26.01 (10032) | 0 of 100 |
| S21, least over 76 to 81 GHz | at least 15 dB | slow_hot | 18.24 | 0.235 | 17.68 (10062) | 0 of 100 |
| S21, least over 76 to 81 GHz | at least 15 dB | fast_cold | 33.13 | 0.334 | 32.35 (10032) | 0 of 100 |
| S11, greatest over 76 to 81 GHz | at most -6 dB | tt | -18.54 | 1.19 | -14.87 (10035) | 0 of 100 |
| S11, greatest over 76 to 81 GHz | at most -6 dB | slow_hot | -24.02 | 2.95 | -18.48 (10003) | 0 of 100 |
| S11, greatest over 76 to 81 GHz | at most -6 dB | fast_cold | -15.01 | 1.09 | -12.03 (10035) | 0 of 100 |
| Rollett k, least over 1 to 150 GHz | above 1 | tt | 26.07 | 0.715 | 24.62 (10088) | 0 of 100 |
| Rollett k, least over 1 to 150 GHz | above 1 | slow_hot | 69.52 | 2.16 | 64.61 (10088) | 0 of 100 |
| Rollett k, least over 1 to 150 GHz | above 1 | fast_cold | 13.20 | 0.372 | 12.44 (10078) | 0 of 100 |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | tt | 24.09 | 1.17 | 21.78 (10070) | 0 of 100 |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | slow_hot | 17.58 | 1.00 | 15.57 (10070) | 0 of 100 |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | fast_cold | 30.13 | 1.20 | 27.77 (10070) | 0 of 100 |
| Noise figure at 79 GHz | at most 8 dB | tt | 4.21 | 0.0761 | 4.46 (10040) | 0 of 100 |
| Noise figure at 79 GHz | at most 8 dB | slow_hot | 6.37 | 0.069 | 6.61 (10040) | 0 of 100 |
| Noise figure at 79 GHz | at most 8 dB | fast_cold | 2.83 | 0.0667 | 3.05 (10040) | 0 of 100 |
| Gain step at 79 GHz, high less low gain | at least 15 dB | tt | 21.41 | 0.376 | 20.43 (10009) | 0 of 100 |
| Gain step at 79 GHz, high less low gain | at least 15 dB | slow_hot | 16.23 | 0.298 | 15.48 (10009) | 0 of 100 |
| Gain step at 79 GHz, high less low gain | at least 15 dB | fast_cold | 25.01 | 0.408 | 23.92 (10009) | 0 of 100 |
| Gain match of the two channels at 79 GHz | at most 0.5 dB | tt | 0.274 | 0.219 | 1.03 (10087) | 13 of 100 |
| Phase match of the two channels at 79 GHz | at most 5 deg | tt | 5.36 | 4.86 | 24.88 (10087) | 42 of 100 |
| Phase of channel 1 less channel 2 at 79 GHz | none | tt | 0.299 | 7.25 | -24.88 (10087) | no limit, 100 samples |

| Run | Command | Sample seeds | Wall | CPU |
|---|---|---|---|---|
| yield_tt | `signoff sim signoff/rostra_lna.toml yield --corner tt --samples 100 --seed 1 -j 2 --out build/yield/yield_tt` | 10001 to 10100 | 72 s | 136 s |
| yield_slow_hot | `signoff sim signoff/rostra_lna.toml yield --corner slow_hot --samples 100 --seed 1 -j 2 --out build/yield/yield_slow_hot` | 10001 to 10100 | 90 s | 172 s |
| yield_fast_cold | `signoff sim signoff/rostra_lna.toml yield --corner fast_cold --samples 100 --seed 1 -j 2 --out build/yield/yield_fast_cold` | 10001 to 10100 | 76 s | 143 s |
| match_tt | `signoff sim signoff/rostra_lna_rx2.toml rx2_match --corner tt --samples 100 --seed 1 -j 2 --out build/yield/match_tt` | 10001 to 10100 | 48 s | 87 s |

With nominal devices at tt the light bench gives the sign-off sp and noise benches' figures for the same feed and coil (26.72 dB of S21, -18.67 dB of S11, k of 26.01, 24.18 dB of rejection and 4.22 dB of noise figure, `signoff sim signoff/rostra_lna.toml yield --corner tt --samples 0` against the sp and noise benches of `signoff run signoff/rostra_lna.toml`), and a step of 21.50 dB where the sp bench's least over its feeds and coils is 21.43 dB. The sign-off rows take the worst over three feeds and both coils, so they read lower where the ladder coil is worse, most of all on the rejection (21.3 dB at tt). CI runs the light bench over its 10 samples at tt (row yield_gain_mismatch), so that the bench stays fit.

The single channel meets every limit in all 300 samples. The gain step is the tightest at slow_hot, with a mean of 16.23 dB, a sigma of 0.30 dB and 15.48 dB in its worst sample. The two channels do not meet their match limits. Their gain match exceeds 0.5 dB in 13 of the 100 samples (1.03 dB at worst), although the sign-off row holds it over its own 10 samples, and their phase match exceeds 5 degrees in 42 of them. The phase of channel 1 less channel 2 has a sigma of 7.25 degrees over the 100 samples, so the receiver's phase calibration between the channels must span at least 3 sigma, about +-22 degrees.

## Typical curves

The S-parameters below are those of the extracted chain with the fixed-loss coils on a 1 nH supply feed, from the sp bench of `signoff run signoff/rostra_lna.toml` in the CI run of commit 33161df, beside the cascade model at the same corner (the model bench of the same run, whose curves `make model-curves` writes). The noise figure is the model's, with the extracted chain's .noise figure at 79 GHz from the same sign-off run for comparison. Every plot is drawn by tools/datasheet.py (`make datasheet`) from those runs.

![S21, S11 and S22 in high gain at the corners](sparameters.png)

The low-gain curves come from the same sp bench (chain_fixed_lsup1n_low.s2p at each corner) and from the model's low-gain run (model_curves_low.csv).

![S21 and S11 in low gain at the corners](sparameters_low.png)

![Noise figure at the corners](noise_figure.png)

![Rollett k at the corners](stability.png)

The resonator's RS sets the trade between rejection and in-band gain. The curves below are the model's at tt (`make model-curves`), with the other elements held.

![Gain and rejection over RS](rs_sweep.png)

## Layout

The active core (lna_core), the resonator's resistors and capacitor (lna_filter), the gain-step switches with their gate and bleed resistors (lna_step) and the overload detector (lna_detect) are drawn from the kit's device generators and pass DRC and LVS. The coils, the section caps, the step's DC-block caps, the supply decoupling and the output network are lumped models of Q 15 outside the drawn cells. The pictures are drawn from the built layouts by layout/png.py (`make pictures`).

![Drawn lna_core](lna_core.png)

![Drawn lna_filter](lna_filter.png)

![Drawn lna_step](lna_step.png)

![Drawn lna_detect](lna_detect.png)

## Limitations

Every row of the table is met at every corner and sample that it is run at, except the phase match of the two channels, the HBM discharge into RFIN with VCC grounded and the stretch row of the input P1dB. Note the following points, which the figures do not cover.

- The two channels' S21 phases at 79 GHz differ by up to 19.9 degrees over the 10 mismatch samples at tt, against the row's 5 degrees. The kit draws each npn13G2 unit's area with a sigma of 10 %, which moves each stage's junction capacitances, and three recorded attempts at the bias did not bring the spread down, because the capacitances move with the area whatever the current. Calibrate the phase between the channels in the receiver.
- HBM into RFIN with VCC grounded overstresses the chain (stress ratio 2.5 to 4.6), because the whole discharge crosses the supply clamp, and the kit's core supply pad cell that stands in for the transceiver's holds the rails 3.5 to 7.5 V apart at 0.5 to 1.2 A (see Absolute maximum ratings). The HBM figures come from simulation with the models' own limits and that clamp, not from a test.
- Over 100 mismatch samples at tt (see Yield) the two channels' gain match exceeds 0.5 dB in 13 samples, although its row holds over the 10 samples that the sign-off runs. Calibrate the gain between the channels as well as their phase.
- The overload detector's low-gain threshold does not hold over mismatch (see Overload detector).
- The two-channel benches leave out the magnetic coupling between the channels' coils and the substrate between the channels, since the coils are lumped models and the extraction carries capacitance only.

- The ground is ideal in every bench except the ground sweep of the sp bench, which covers S-parameters and stability alone. The noise, wake-up, power-down, function, P1dB and GS switching benches tie every ground to one node.
- The coils, the section caps, the gain step's DC-block caps, the supply decoupling and the output network are lumped models outside the drawn cells, and every coil has a Q of 15. The figures hold for coils of that Q, with either a fixed loss or one that rises as the square root of frequency. They were not drawn or simulated in an EM solver.
- The high-gain input P1dB row is a stretch row, specified and run at tt alone, and its -25.2 dBm is 0.2 dB short of its -25 dBm. At fast_cold it was run once outside the sign-off (see Gain step), and a receiver that must hold a strong target there must use the low-gain mode.
- The benches take every kit logic cell from the kit's own layout, extracted by Magic (capacitance only) as the drawn cells are. The power-down benches run the sequencer's routed netlist with the wire capacitance of the flow's own extraction, so every flip-flop's leakage is counted. The wake-up and function benches run the sequencer as RTL, with kit buffers on PD, FC and GS.
- The GS switching times come from one run at tt and have no row in the specification.
- ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise figure is that of the awake chain from .noise, and the clock of the sequencer, which runs while the amplifier is awake, is not in it.
- The hold slack of the routed sequencer is 0.105 ns, with the flow's hold margin of 0.1 ns, and its setup slack 0.906 ns, on the path from en to the clock hold, which must settle within half a clock period.

# rostra-lna datasheet

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver on IHP SG13G2. It runs from 1.2 V and gives at least 15 dB of gain across the band at every corner of process, supply and temperature, while a resonator between its third and fourth stages takes the strong 55 GHz gain of the chain down. A small sequencer wakes the amplifier from power-down within 27 ns of the frame enable at every corner, so you can duty-cycle it between chirp frames.

The amplifier has four common-emitter stages of four npn13G2 units each, with emitter coils, R-C stabilising pairs in series with the bases, and high-pass interstage sections of coils and cap_cmim. Each stage is biased by a current mirror from the reference current at IREF, and each collector coil returns to its own decoupled supply node. The bias has a power-down input (PD) and a fast-charge input (FC) that shorts the bias feed resistors while the base bypass caps charge. The sequencer lna_ctrl drives PD and FC from the frame enable en.

## Block diagram

```
          F1            F2            F3                           F4
          |             |             |                            |
RFIN--CIN-+-LB1..Q1-LC1-CS1-+-LB2..Q2-LC2-CS2-+-LB3..Q3-LC3-CS3-+--CR--+-LB4..Q4-LC4-CS4-+-LOS--RFOUT
          N1    |       N2       |      N3       |     N4  |      N4B      |       N5 |
               LE1              LE2             LE3     resonator         LE4        LO to (CO || RO)
                                                    RS-LF-(CF || RP) to VSS

LC1..LC4 return to D1..D4: VCC --RDk-- Dk, CDk from Dk to VSS

IREF --> master mirror QM (2 units) --RB1..RB4--> F1..F4 (bypass CB1..CB4)
en, clk, rst_n --> lna_ctrl (clock gated) --> output buffers --> PD, FC --> lna_core switches
```

The resonator branch is RS (4.5 ohm of rsil), the coil LF (194 pH), and CF (45 fF of cap_cmim) in parallel with RP (1.69 kohm of rppd). Its impedance is least near 52 GHz and about 59 ohm, inductive, at 79 GHz, so it shunts the 55 GHz signal at N4 and leaves the band nearly untouched.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| RFIN | amplifier | RF input | 50 ohm, DC-blocked inside |
| RFOUT | amplifier | RF output | 50 ohm. Not DC-blocked: the output coil returns to VSS through 50 ohm, so the next stage must be AC-coupled |
| VCC | amplifier and lna_ctrl | supply | 1.2 V |
| VSS | amplifier and lna_ctrl | ground | Ground and substrate |
| IREF | amplifier | input | Reference current, sourced into the pin, which sits at one VBE (about 0.87 V) |
| PD | amplifier | input | 1.2 V CMOS. High powers the chain down |
| FC | amplifier | input | 1.2 V CMOS. High shorts the bias feed resistors |
| clk | lna_ctrl | input | 100 MHz clock, free-running |
| rst_n | lna_ctrl | input | Reset, asserted low asynchronously and released synchronously |
| en | lna_ctrl | input | Frame enable, synchronous to clk |
| pd, fc | lna_ctrl | output | Drive PD and FC, each through a kit buffer |
| ready | lna_ctrl | output | High from ten clock edges after the wake edge until en falls |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VCC | 1.2 V +-5 % (1.14 to 1.26 V) |
| Supply feed | Every figure below was taken with VCC fed through 1 nH and 0.3 ohm. The S-parameter figures are the worst over feeds of 0, 100 pH and 1 nH |
| Reference current IREF | 2.4 mA, from a current source of high output impedance, off in power-down |
| Temperature | -40 to 125 C |
| Clock | 100 MHz, 50 ps edges through 50 ohm in the benches |
| RF source and load | 50 ohm |

The corners are tt (27 C, 1.2 V), slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 125 C) and fast_cold (ff, 1.26 V, -40 C). The slow corners take the kit's worst-case resistors, capacitors and HBTs, and the fast one the best case.

## Sequencing

The sequencer registers en on the rising edge of clk. At the first edge after en rises, pd falls and fc rises. fc falls one clock later, and ready rises ten edges after the wake edge. At the first edge after en falls, pd rises and fc and ready fall. After rst_n rises, the sequencer needs two clock edges before it registers en.

| Event | Time |
|---|---|
| en rises to pd falls | up to one clock period (10 ns) |
| fc high | one clock period |
| en rises to every collector current within 2 % of its final value | 18.2 ns at tt, 26.8 ns at fast_cold |
| en rises to ready | ten to eleven clock periods (100 to 110 ns) |
| en falls to pd rises | up to one clock period |

The wake-up figures come from the wakeup bench of `signoff run signoff/rostra_lna.toml`, with the sequencer as RTL in Icarus through ngspice's d_cosim, its clock gate and two kit buffers at transistor level, and the chain's core and resonator cells extracted. The collector currents through a wake-up at tt are shown below. The fast-charge window holds each current a few percent high for one clock period, and the currents settle once FC opens. Note that ready is a clock count, and it comes some 80 ns after the currents have settled, so you can use the amplifier before ready if your frame timing needs it.

![Collector currents through a wake-up](wakeup.png)

## Electrical characteristics

The table lists every row of the specification and of the project, with its least, typical (tt) and greatest figure over the corners that the row is run at. A row of mismatch samples has no typical figure. Source says which netlist the figure comes from: the drawn core and resonator cells extracted by Magic (capacitance only) with the coils and section passives as their lumped models, the kit's logic cells from their own SPICE netlists, the cascade model, or the logic itself. The table is written by tools/datasheet.py from the last run of each configuration.

<!-- characteristics: written by tools/datasheet.py from the values.csv of each configuration's last run -->
| Parameter | Limit | Least | Typical | Greatest | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 | 18.4 | 26.8 | 31.9 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| S11, greatest over 76 to 81 GHz, with the lumped input match | at most -6 | -15.7 | -11.2 | -8.26 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 | 18.2 | 24.5 | 30.2 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Rollett k, least over 1 to 150 GHz | at least 1 | 11.4 | 23.9 | 68.7 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|Delta\|, greatest over 1 to 150 GHz | at most 1 | 0.827 | 0.83 | 0.845 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Noise figure at 79 GHz, from .noise | at most 8 | 3 | 4.41 | 6.62 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Wake-up, from the enable edge until every collector current is within 2 % of its final value | at most 100 | 18.2 | 18.2 | 26.8 | ns | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| DC power once awake | at most 32 | 24.1 | 24.1 | 24.1 | mW | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| Current into the supply pin when powered down, with the bench reference off | at most 5 | 1.31 | 1.57 | 2.64 | uA | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| Gain of a 79 GHz tone after the logic wakes the chain, typical corner | at least 15 | 27 | 27 | 27 | dB | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| Gain of a 79 GHz tone after the logic wakes the chain | at least 15 | 18.8 | 27 | 32.8 | dB | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| S21, least over 76 to 81 GHz, in each mismatch sample | at least 15 | 26.5 |  | 27 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz, in each mismatch sample | at least 8 | 22.8 |  | 25.9 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|S21 of the model less S21 of the transistors\| at 79 GHz | at most 1.5 | 0.000121 | 0.00998 | 0.0154 | dB | model, from sections of the extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Failed checks of the control logic's self-checking bench | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | `signoff run signoff/rostra_lna.toml` |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | `signoff run signoff/rostra_lna.toml` |
| Worst setup slack of the routed control logic, slow and fast corners, 5 % derate | at least 0 | 6.75 | 6.75 | 6.75 | ns | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Worst hold slack of the routed control logic, slow and fast corners, 5 % derate | at least 0 | 0.129 | 0.129 | 0.129 | ns | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Violations left after detailed routing of the control logic | at most 0 | 0 | 0 | 0 |  | routed lna_ctrl | `signoff run signoff/rostra_lna.toml` |
| Input 1 dB compression point at 79 GHz | at least -25 (stretch) | -23.4 | -23.4 | -23.4 | dBm | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 1's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.12 | 1.18 | 1.34 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 1's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.919 | 0.933 | 0.943 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 2's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.1 | 1.16 | 1.28 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 2's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.879 | 0.879 | 0.885 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 3's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.13 | 1.25 | 1.51 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 3's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.879 | 0.894 | 0.911 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Rollett k of stage 4's own two-port, least over 1 to 150 GHz, worse coil | at least 1 | 1.16 | 1.32 | 1.64 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| \|Delta\| of stage 4's own two-port, greatest over 1 to 150 GHz, worse coil | at most 1 | 0.928 | 0.943 | 0.953 |  | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| S21 at 55 GHz without the resonator branch less S21 with it, worst coil and supply feed | at least 8 | 13.4 | 14.6 | 15.2 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Least S21 over 76 to 81 GHz without the resonator branch less that with it, worst coil and supply feed | at most 2 | -0.666 | -0.422 | 0.907 | dB | extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Largest output tone away from 79 GHz, relative to the 79 GHz tone | at most -15 | -58.1 | -45.3 | -37.4 | dBc | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| Wake-up in each mismatch sample, from the enable edge until every collector current is within 2 % of its final value | at most 100 | 18.1 |  | 18.6 | ns | extracted core and filter, kit logic cells from their SPICE | `signoff run signoff/rostra_lna.toml` |
| S21 at 79 GHz less S21 at 55 GHz of the cascade model, whose resonator is the closed form of the elements measured at the corner | at least 8 | 21.1 | 27.2 | 32.3 | dB | model, from sections of the extracted core and filter | `signoff run signoff/rostra_lna.toml` |
| Worst \|Ick / (2 IREF) - 1\| over the four stages, PD and FC low | at most 10 | 2 | 3.01 | 7.3 | % | extracted cell | `signoff run signoff/lna_core.toml` |
| Worst error of the drawn branch's \|Z\| (RS, LF with its RL, CF in parallel with RP, and the cell's capacitance at TOP and LA) against the closed form of the cell's own measured elements, at 55 and 79 GHz | at most 2 | 0.666 | 0.694 | 0.714 | % | extracted cell | `signoff run signoff/lna_filter.toml` |
<!-- end of characteristics -->

## Typical curves

The S-parameters below are those of the extracted chain with the fixed-loss coils on a 1 nH supply feed, from the sp bench of `signoff run signoff/rostra_lna.toml`, beside the cascade model at the same corner (`make model-curves`). The noise figure is the model's, with the extracted chain's .noise figure at 79 GHz for comparison. These plots and the wake-up plot are drawn by tools/datasheet.py (`make datasheet`) from those runs.

![S21, S11 and S22 at the corners](sparameters.png)

![Noise figure at the corners](noise_figure.png)

![Rollett k at the corners](stability.png)

The resonator's RS sets the trade between rejection and in-band gain. The curves below are the model's at tt, with the other elements held.

![Gain and rejection over RS](rs_sweep.png)

## Layout

The active core (lna_core) and the resonator's resistors and capacitor (lna_filter) are drawn from the kit's device generators and pass DRC and LVS. The coils, the section caps, the supply decoupling and the output network are lumped models of Q 15 outside the drawn cells. The pictures are drawn from the built layouts by layout/png.py (`make pictures`).

![Drawn lna_core](lna_core.png)

![Drawn lna_filter](lna_filter.png)

## Limitations

Every row of the table is met at every corner and sample that it is run at. Note the following points, which the figures do not cover.

- The coils, the section caps, the supply decoupling and the output network are lumped models, and every coil has a Q of 15. The figures hold for coils of that Q, with either a fixed loss or one that rises as the square root of frequency. They were not drawn or simulated in an EM solver.
- The input P1dB row is specified and run at tt alone. At fast_cold, where the chain has about 5 dB more gain, one run of the same bench gave -28.8 dBm (`signoff sim signoff/rostra_lna.toml p1db --corner fast_cold`), so a receiver that must hold a strong target at every corner needs more margin than the stretch row gives.
- The wake-up, power-down and function figures take the kit's logic cells from their own SPICE netlists, without the parasitics of a drawn layout. The sign-off table marks them "met on the schematic" for that reason. The power-down bench runs the sequencer's routed netlist, so every flip-flop's leakage is counted.
- ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise figure is that of the awake chain from .noise, and the clock of the sequencer, which runs while the amplifier is awake, is not in it.
- RFOUT is not DC-blocked, so the next stage must be AC-coupled.
- The hold slack of the routed sequencer is 0.13 ns at the fast corner, with the flow's hold margin of 0.1 ns.

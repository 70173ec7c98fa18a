# rostra-lna

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver, on IHP SG13G2 at 1.2 V. It is transistor-level IP: four common-emitter npn13G2 stages with lumped coils and cap_cmim matching, an interstage resonator that rejects the strong 55 GHz gain of the chain, current-mirror bias with power-down and fast-charge, and a small wake sequencer in SystemVerilog that duty-cycles the chain between chirp frames.

```
          F1            F2            F3                           F4
          |             |             |                            |
RFIN--CIN-+-LB1..Q1-LC1-CS1-+-LB2..Q2-LC2-CS2-+-LB3..Q3-LC3-CS3-+--CR--+-LB4..Q4-LC4-CS4-+-LOS--RFOUT
          N1    |       N2       |      N3       |     N4  |      N4B      |       N5 |
               LE1              LE2             LE3     resonator         LE4        LO to (CO || RO)
                                                    RS-LF-(CF || RP) to VSS

LC1..LC4 return to D1..D4: VCC --RDk-- Dk, CDk from Dk to VSS

IREF --> master mirror QM (2 units) --RB1..RB4--> F1..F4 (bypass CB1..CB4)
en, clk, rst_n --> lna_ctrl (clock gated) --> kit buffers --> PD, FC --> lna_core switches
```

Each stage has four npn13G2 units at about 1.2 mA, an emitter coil, a collector coil to its own decoupled supply node and a series coupling cap. Its input is a shunt coil from the base-side node to the bias feed node Fk, whose bypass cap is the coil's RF ground, and an R-C stabilising pair (rppd across cap_cmim) in series with the base. The interstage networks are high-pass pi sections. Each collector coil returns to a node Dk that is grounded by about 2 pF of cap_cmim plates and fed from VCC through 10 ohm of rsil, so the chain is stable on a real supply feed and the stages share no RF path. The resonator (RS, coil LF, CF with RP) hangs between the third stage's coupling cap and a second series cap, so that it carries no bias current, and takes 14 dB or more off the 55 GHz gain. Stage 2's emitter coil trades 5.5 dB of gain for input P1dB. lna_core and lna_filter are drawn by short layout scripts from the kit's device generators and simulated from their extracted netlists. The architecture, with its budgets, is described in rostra-lna architecture (doc/architecture.md).

## Results

Every figure below comes from `signoff run signoff/rostra_lna.toml -j 8` on the committed circuits, the chain's part of `make test`, with lna_core and lna_filter simulated from their drawn layouts (extracted by Magic, capacitance only). The coils, the section caps, the decoupling and the output network stay schematic, as does the kit logic (sg13g2_buf_1, sg13g2_lgcp_1) in the wake-up, power-down and function benches, which the table of that run marks "met on the schematic" for that reason. Its table is build/signoff/rostra_lna/spec/table.md. The worst corner is among tt, slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 125 C) and fast_cold (ff, 1.26 V, -40 C). VCC is fed through 1 nH and 0.3 ohm in every bench, and the S-parameter figures are the worst over feeds of 0, 100 pH and 1 nH and over two coil loss models, a fixed series resistance and a ladder whose loss rises as the square root of frequency.

| Figure | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 dB | 27.6 dB | 18.7 dB | slow_hot | extracted |
| S11, greatest over 76 to 81 GHz | at most -6 dB | -11.0 dB | -9.2 dB | fast_cold | extracted |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | 25.9 dB | 18.6 dB | slow_hot | extracted |
| Rollett k, least over 1 to 150 GHz | above 1 | 15.0 | 5.34 | fast_cold | extracted |
| abs(Delta), greatest over 1 to 150 GHz | below 1 | 0.830 | 0.845 | slow_cold | extracted |
| Noise figure at 79 GHz | at most 8 dB | 4.54 dB | 6.79 dB | slow_hot | extracted |
| Wake-up | at most 100 ns | 18.4 ns | 29.5 ns | fast_cold | extracted, kit logic cells from their SPICE |
| DC power | at most 32 mW | 24.0 mW | | tt only | extracted, kit logic cells from their SPICE |
| Power-down current, 125 C, 1.26 V | at most 5 uA | 1.32 uA | 1.46 uA | fast_cold | extracted, kit logic cells from their SPICE |
| Gain of a 79 GHz tone after wake-up | at least 15 dB | 28.2 dB | 19.1 dB | slow_hot | extracted, kit logic cells from their SPICE |
| S21 in 10 mismatch samples | at least 15 dB | 27.0 dB (least) | | tt | extracted |
| Rejection in 10 mismatch samples | at least 8 dB | 23.8 dB (least) | | tt | extracted |
| Input P1dB at 79 GHz (stretch) | at least -25 dBm | -24.1 dBm | | tt only | extracted |
| Filter suppression at 55 GHz (project row) | at least 8 dB | 15.4 dB | 14.3 dB | slow_hot | extracted |
| Filter in-band loss (project row) | at most 2 dB | -1.13 dB | -0.54 dB | slow_hot | extracted |
| Least stage k, own two-port (project row) | above 1 | 1.23 | 1.19 | fast_cold | extracted |
| Greatest stage abs(Delta), own two-port (project row) | below 1 | 0.943 | 0.953 | fast_cold | extracted |
| Largest output tone away from 79 GHz (project row) | below -15 dBc | -44.1 dBc | -33.4 dBc | fast_cold | extracted, kit logic cells from their SPICE |
| Wake-up in 10 mismatch samples (project row) | at most 100 ns | 18.7 ns (greatest) | | tt | extracted, kit logic cells from their SPICE |

Stage 2 carries 80 pH of emitter degeneration, which costs 5.5 dB of gain and gives the same 5.5 dB to the input P1dB, so the stretch row is met at tt. It leaves 3.7 dB of gain margin at slow_hot and 1.2 dB of noise margin there. Note that the fixed-loss coil model puts its 79 GHz loss (2.6 ohm for 80 pH) in the DC path too, so stage 2 runs at 4.1 mA rather than 4.8 mA in the fixed-coil benches. The stretch row is specified at tt alone. Before the degeneration, one run at fast_cold (`signoff sim signoff/rostra_lna.toml p1db --corner fast_cold`) gave -37.9 dBm at 41.5 dB of gain, so a receiver that must hold a strong target at every corner needs the gain-step pin that later work adds.

The drawn cells have their own configurations. `signoff run signoff/lna_core.toml` passes DRC and LVS and holds each stage's collector current within 10 % of twice the reference on the extracted core (worst 7.3 % at fast_cold, 3.0 % at tt). `signoff run signoff/lna_filter.toml` passes DRC and LVS, but its row on the branch impedance against the closed form misses (6.2 to 7.2 % against 2 %, at 79 GHz) and stands in signoff/pending. The model agreement row, the control logic's flow rows and the datasheet are not built yet. Every open item is listed in signoff/pending, which CI prints.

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

Without the branch, N4 presents about 82 ohm at 55 GHz at tt (a current injected at N4 in a plain ngspice deck of the chain, outside the project), so the branch takes 14 to 17 dB off the 55 GHz gain at every corner. The reference paper "An E-band low-noise amplifier MMIC with an impedance-controllable filter" (section 2.3 and its four-stage results) reports 7.7 to 9.0 dB of suppression for 1.4 to 2.4 dB of in-band loss.

### Crossings

`make crossings` runs the S-parameter, noise and power-down benches once at the crossings that the specification's ranges allow, outside CI, with the drawn cells extracted. The configuration is crossings/rostra_lna_crossings.toml. Its last run ended in SIGNOFF PASS, and every row held.

| Crossing | Process | Supply | Temperature | Resistors and caps | S21 least | Rejection | k least | Stage k least | Suppression | NF |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 V | -40 C | wcs | 26.4 dB | 21.4 dB | 12.0 | 1.25 | 16.5 dB | 4.35 dB |
| fast_hot_low | ff | 1.14 V | 125 C | bcs | 28.2 dB | 31.1 dB | 18.3 | 1.22 | 13.6 dB | 5.03 dB |
| slow_fast_passives | ss (HBT wcs) | 1.14 V | 125 C | bcs | 17.9 dB | 26.8 dB | 55.2 | 1.30 | 13.9 dB | 7.03 dB |
| fast_slow_passives | ff (HBT bcs) | 1.26 V | -40 C | wcs | 35.1 dB | 23.7 dB | 4.55 | 1.18 | 16.8 dB | 2.97 dB |

S11 stays at -9.6 dB or below, abs(Delta) at 0.845 or below, the filter's in-band loss at -0.15 dB or below, and the power-down current at fast_hot_low is 1.31 uA (at 1.14 V, 125 C). The slow transistors with fast passives are the tightest case, with 2.9 dB of gain margin and 1.0 dB of noise margin.

## Getting started

You need the machine's own tools on the `PATH`: ngspice 45, Icarus Verilog 13, GNU make, Python 3.11, Magic, netgen and KLayout, a Python with the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout scripts, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). You also need `signoff`, the sign-off command that judges this project. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine. Each makes a Python environment in build/venv (numpy, scipy, scikit-rf, pytest) and compiles the logic with Icarus first.

| Command | What it does |
|---|---|
| `make` | Runs every bench at the typical corner and copies the chain's Touchstone files to build/touchstone/tt |
| `make test` | Runs the Python tests, draws lna_core and lna_filter, then `signoff run` on every configuration in signoff/: the chain over every corner and the mismatch samples, and each drawn cell through DRC, LVS and extraction |

`make CORNER=slow_hot` runs the benches at another corner. `make layout` draws the two cells into build/gds, `make pictures` redraws doc/lna_core.png and doc/lna_filter.png from them, and `make crossings` runs the crossing corners (see Crossings above). `make slow-hot` runs the S-parameter and noise benches at slow_hot alone, with each section's gain, and `make rs-sweep` sweeps the resonator's RS in the chain.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | RF | 50 ohm, DC-blocked inside by CIN |
| RFOUT | RF | 50 ohm. Not DC-blocked: the output coil returns to VSS through RO (50 ohm), so the next stage must be AC-coupled |
| VCC, VSS | supply | 1.2 V +-5 %, ground and substrate. lna_ctrl shares VCC |
| IREF | in | Reference current of 2.4 mA sourced into the pin, which sits at one VBE |
| PD | in | 1.2 V CMOS, high powers the chain down |
| FC | in | 1.2 V CMOS, high shorts the bias feed resistors while the chain wakes |
| clk, rst_n, en | in | lna_ctrl: 100 MHz clock, reset (asynchronous assert, synchronous release), frame enable |
| pd, fc, ready | out | lna_ctrl: power-down and fast-charge for the chain, and ready after ten clocks |

The sequencer is described in rtl/README.md.

## Files

| Path | Contents |
|---|---|
| circuits/lna_core.sp | Q1 to Q4, the master mirror, feed resistors, bypass caps, PD and FC switches |
| circuits/lna_filter.sp | RS, RP and CF of the resonator |
| circuits/coil.sp | Lumped coil of Q 15 at 79 GHz, fixed and ladder loss |
| circuits/rostra_lna.sp | Top level as sections: input, four stages, resonator, output |
| circuits/lna_ctrl_cosim.sp | The sequencer in ngspice's d_cosim, with kit buffers on pd and fc |
| flow/lna_ctrl/ | The sequencer's design configuration, constraints and scripts for the stock OpenROAD flow |
| layout/ | Layout scripts of lna_core and lna_filter, their shared kit helpers, and the cell pictures' script |
| rtl/ | The sequencer, its co-simulation wrapper and its self-checking testbench |
| benches/ | ngspice decks: sp, noise, wakeup, powerdown, function, p1db |
| rostra_lna/ | Python measurement code run after each deck (band figures, settling, tone fit, noise figure, resonator closed forms) |
| tests/ | Python tests, with their ngspice decks in tests/cases |
| tools/rs_sweep.py | The resonator's RS sweep |
| signoff/ | The sign-off configurations (the chain, and each drawn cell), the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, run by `make crossings` and not by CI |
| doc/ | Architecture, design review and design failures |

In the wake-up and function benches and the logic's testbench, the sequencer runs as RTL in Icarus through d_cosim. Its bridges stand in for the logic alone, and kit sg13g2_buf_1 cells at transistor level drive PD and FC. The power-down bench runs the sequencer's routed netlist from the stock OpenROAD flow (`make flow`, described in rtl/README.md) with every kit cell at transistor level and the clock running, so the leakage of every flip-flop and the clock gate's own switching are counted.

## Run times

Each bench was timed at tt with `signoff sim signoff/rostra_lna.toml BENCH --corner tt` on this 8-core machine, one bench at a time, with the drawn cells extracted. The function and P1dB times are those of each run within the whole `signoff run signoff/rostra_lna.toml -j 8`, which took 5 min 9 s of wall time (14 min 55 s of CPU time), the planted fault's reruns included.

| Bench | Seconds | Notes |
|---|---|---|
| sp | 23 | tt and its 10 mismatch samples, 36 sweeps of 150 points each: the chain, the chain without the branch and the four stages, on three supply feeds, with each coil |
| noise | 2.4 | both coils |
| wakeup | 14 | tt and its 10 mismatch samples, 290 ns each with a 50 ps maximum step |
| powerdown | 4.9 | 61 ns, 20 ps maximum step |
| function | 67 to 95 | 120 ns, 5 ps maximum step, about 0.2 ps once the tone is on |
| p1db | 209 | 8 levels of 8 ns, 0.8 ps maximum step |
| ctrl | 0.7 | Icarus |

`signoff run signoff/lna_core.toml` takes about 8 s and `signoff run signoff/lna_filter.toml` about 5 s. The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME: the Python environment, the logic, the 108 tests, the layouts and the three sign-off runs) took 5 min 33 s of wall time on this 8-core machine.

# rostra-lna

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver, on IHP SG13G2 at 1.2 V. It is transistor-level IP: four common-emitter npn13G2 stages with lumped coils and cap_cmim matching, an interstage resonator that rejects the strong 55 GHz gain of the chain, current-mirror bias with power-down and fast-charge, and a small wake sequencer in SystemVerilog that duty-cycles the chain between chirp frames.

```
          F1            F2            F3                           F4
          |             |             |                            |
RFIN--CIN-+-LB1..Q1-LC1-CS1-+-LB2..Q2-LC2-CS2-+-LB3..Q3-LC3-CS3-+--CR--+-LB4..Q4-LC4-CS4-+-LOS--RFOUT
          N1    |       N2       |      N3       |     N4  |      N4B      |       N5 |
               LE1              LE2             LE3     resonator         LE4        LO to (CO || RO)
                                                    RS-LF-(CF || RP) to VSS

IREF --> master mirror QM (2 units) --RB1..RB4--> F1..F4 (bypass CB1..CB4)
en, clk, rst_n --> lna_ctrl (clock gated) --> kit buffers --> PD, FC --> lna_core switches
```

Each stage has four npn13G2 units at about 1.2 mA, an emitter coil, a collector coil to VCC and a series coupling cap. Its input is a shunt coil from the base-side node to the bias feed node Fk, whose bypass cap is the coil's RF ground, and an R-C stabilising pair (rppd across cap_cmim) in series with the base. The interstage networks are high-pass pi sections. The resonator (RS, coil LF, CF with RP) hangs between the third stage's coupling cap and a second series cap, so that it carries no bias current. The architecture, with its budgets, is described in rostra-lna architecture (doc/architecture.md).

## Results

Every figure below was measured on the schematic (no layout is drawn yet) by `signoff run signoff/rostra_lna.toml`, the last command of `make test`. Its table is build/signoff/rostra_lna/spec/table.md. The worst corner is among tt, slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V, 125 C) and fast_cold (ff, 1.26 V, -40 C).

| Figure | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| S21, least over 76 to 81 GHz | at least 15 dB | 32.5 dB | 22.5 dB | slow_hot |
| S11, greatest over 76 to 81 GHz | at most -6 dB | -14.6 dB | -12.9 dB | fast_cold |
| S21 at 79 GHz less S21 at 55 GHz | at least 8 dB | 29.4 dB | 24.4 dB | slow_hot |
| Rollett k, least over 1 to 150 GHz | above 1 | 15.4 | 7.2 | fast_cold |
| abs(Delta), greatest over 1 to 150 GHz | below 1 | 0.859 | 0.869 | slow_cold |
| Noise figure at 79 GHz | at most 8 dB | 4.22 dB | 6.20 dB | slow_hot |
| Wake-up | at most 100 ns | 50.7 ns | 51.4 ns | slow_hot |
| DC power | at most 32 mW | 25.0 mW | | tt only |
| Power-down current, 125 C, 1.26 V | at most 5 uA | 1.30 uA | 1.43 uA | fast_cold |
| Gain of a 79 GHz tone after wake-up | at least 15 dB | 32.9 dB | 23.0 dB | slow_hot |
| S21 in 10 mismatch samples | at least 15 dB | 32.3 dB (least) | | tt |
| Rejection in 10 mismatch samples | at least 8 dB | 27.2 dB (least) | | tt |
| Input P1dB at 79 GHz (stretch) | at least -25 dBm | -29.2 dBm | | tt only, not met |
| Least stage k, own two-port (project row) | above 1 | 1.26 | 1.15 | fast_cold |
| Largest output tone away from 79 GHz (project row) | below -15 dBc | -34.4 dBc | -27.0 dBc | fast_cold |

The S-parameter and noise figures are the worse of two coil loss models, a fixed series resistance and a ladder whose loss rises as the square root of frequency. The model agreement row, the control logic's flow rows and the layout are not built yet. Every open item is listed in signoff/pending, which CI prints.

## Getting started

You need the machine's own tools on the `PATH`: ngspice 45, Icarus Verilog 13, GNU make, Python 3.11, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). You also need `signoff`, the sign-off command that judges this project. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine. Each makes a Python environment in build/venv (numpy, scipy, scikit-rf, pytest) and compiles the logic with Icarus first.

| Command | What it does |
|---|---|
| `make` | Runs every bench at the typical corner and copies the chain's Touchstone files to build/touchstone/tt |
| `make test` | Runs the Python tests, draws lna_core and lna_filter, then `signoff run` on every configuration in signoff/: the chain over every corner and the mismatch samples, and each drawn cell through DRC, LVS and extraction |

`make CORNER=slow_hot` runs the benches at another corner. `make layout` draws the two cells into build/gds, `make pictures` redraws doc/lna_core.png and doc/lna_filter.png from them, and `make crossings` runs the crossing corners (below). `make slow-hot` runs the S-parameter and noise benches at slow_hot alone, with each section's gain, and `make rs-sweep` sweeps the resonator's RS in the chain.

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
| layout/ | Layout scripts of lna_core and lna_filter, their shared kit helpers, and the cell pictures' script |
| rtl/ | The sequencer, its co-simulation wrapper and its self-checking testbench |
| benches/ | ngspice decks: sp, noise, wakeup, powerdown, function, p1db |
| rostra_lna/ | Python measurement code run after each deck (band figures, settling, tone fit, noise figure, resonator closed forms) |
| tests/ | Python tests, with their ngspice decks in tests/cases |
| tools/rs_sweep.py | The resonator's RS sweep |
| signoff/ | The sign-off configurations (the chain, and each drawn cell), the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, run by `make crossings` and not by CI |
| doc/ | Architecture, design review and design failures |

In benches and the logic's testbench, the sequencer runs as RTL in Icarus through d_cosim. Its bridges stand in for the logic alone, and kit sg13g2_buf_1 cells at transistor level drive PD and FC. The power-down bench runs the kit clock gate and both buffers at transistor level with the clock running.

## Run times

Each bench was timed at tt with `signoff sim signoff/rostra_lna.toml BENCH --corner tt` on this 8-core machine, one bench at a time. The whole `signoff run` took 4 min 23 s of wall time (11 min 39 s of CPU time) on 8 cores.

| Bench | Seconds | Notes |
|---|---|---|
| sp | 6.4 | tt and its 10 mismatch samples, ten sweeps of 150 points each |
| noise | 1.8 | both coils |
| wakeup | 9.3 | 260 ns, 50 ps maximum step |
| powerdown | 4.6 | 61 ns, 20 ps maximum step |
| function | 80 | 120 ns, 5 ps maximum step, about 0.2 ps once the tone is on |
| p1db | 302 | 8 levels of 8 ns, 0.8 ps maximum step |
| ctrl | 1.4 | Icarus |

# lna_ctrl wake sequencer

The sequencer wakes the receive channels of the LNA when the frame enable `en` rises and puts them back into power-down when `en` falls. It serves two channels, each with its own power-down, fast-charge and gain-step outputs, and a frame wakes channel 1, channel 2, both or neither. It registers `en` on the 100 MHz clock, so the first rising edge of `clk` after `en` rises is the wake edge. At the wake edge the channel enables `ch1_en` and `ch2_en`, the gain-step request `gs_req` and the automatic gain-step enable `auto_gs` are registered, and they hold for the whole frame.

Each channel also has an overload detector at its output, whose comparator output `satk` sets a flag while the channel is awake and ready. After the frame the sequencer shows each flag on `ovlk` and, with `auto_gs` high, wakes the next frames in low gain until the overload has gone (see Overload flags and automatic gain step).

In an awake channel k, `pdk` falls at the wake edge, `fck` rises on that same edge and stays high for `FC_CYCLES` clock cycles, and `gsk` takes the gain decision `gs_req | (auto_gs & low_hold)`, which is `gs_req` alone while `auto_gs` is low. A channel whose enable was low at the wake edge keeps `pdk` high and `fck` and `gsk` low for the whole frame. `ready` rises `WAKE_CYCLES` edges after the wake edge. At the first edge after `en` falls, every `pdk` rises and every `fck`, `gsk` and `ready` falls. Every output comes straight from a register, so the analog switches never see a decode glitch.

A change of `ch1_en`, `ch2_en`, `gs_req` or `auto_gs` inside a frame is ignored. It takes effect at the next wake edge, so a channel never wakes or steps its gain in the middle of a frame. After reset and while `en` is low, both `pd1` and `pd2` are high and every `fck` and `gsk` is low.

| Port | Direction | Function |
| --- | --- | --- |
| `clk` | input | 100 MHz clock, free-running |
| `rst_n` | input | Reset, active low, asserted asynchronously and released within 2 ns after a rising edge of `clk` |
| `en` | input | Frame enable, synchronous to `clk`, settled within 2 ns after each rising edge and still until the next, with no glitch while `clk` is low |
| `ch1_en` | input | Wakes channel 1 in the next frame, synchronous to `clk` |
| `ch2_en` | input | Wakes channel 2 in the next frame, synchronous to `clk` |
| `gs_req` | input | Gain-step request for the next frame, synchronous to `clk`, high for the low-gain mode |
| `auto_gs` | input | Lets the overload policy step the gain in the next frame, synchronous to `clk` |
| `sat1`, `sat2` | input | Overload comparator of channel 1 and 2, 1.2 V CMOS, asynchronous to `clk`, high pulses from 2 ns |
| `pd1`, `pd2` | output | Power-down of channel 1 and 2, high while the channel sleeps |
| `fc1`, `fc2` | output | Fast-charge, high for the first `FC_CYCLES` cycles of a wake of the channel |
| `gs1`, `gs2` | output | Gain step for the channel's GS input, the gain decision at the wake edge, low while the channel sleeps |
| `ready` | output | High from `WAKE_CYCLES` edges after the wake edge until `en` falls |
| `ovl1`, `ovl2` | output | Overload flag of the channel in the last frame, 0 for a frame in which the channel slept |

The channel enables are scalar ports rather than a bus, so the routed netlist and the ngspice decks name each pin plainly.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `FC_CYCLES` | 1 | Cycles that `fck` stays high |
| `WAKE_CYCLES` | 10 | Edges from the wake edge to `ready` |
| `HOLD_FRAMES` | 4 | Quiet low-gain frames in a row after which the policy returns to high gain |

With the defaults and `en` rising between edges, the outputs of an awake channel move as follows, counting the wake edge as edge 0.

| Edge | `pdk` | `fck` | `gsk` | `ready` |
| --- | --- | --- | --- | --- |
| 0 | falls | rises | takes the gain decision | low |
| 1 | low | falls | holds | low |
| 10 | low | low | holds | rises |
| first edge after `en` falls | rises | low | falls | falls |

### Frame with no channel enabled

If both `ch1_en` and `ch2_en` are low at the wake edge, both channels stay in power-down, but the frame still runs and `ready` rises `WAKE_CYCLES` edges after the wake edge as in any other frame. `ready` therefore marks the frame's timing and does not depend on the channel selection. A frame controller that waits for `ready` will not stall on an empty frame, and `ready` keeps the logic and timing that it had before the second channel was added. If you need to know which channels are awake, take it from your own `ch1_en` and `ch2_en` at the wake edge.

## Overload flags and automatic gain step

The flag of channel k is set asynchronously by `satk` while the channel is armed, that is awake in the frame and with `ready` high. A pulse shorter than a clock period is kept, and a `satk` that is already high when `ready` rises sets the flag too. A pulse before `ready` does not set it, so the wake-up transient cannot. The flag is cleared at the next wake edge and by reset. Arming ends at the first edge after `en` falls (the frame end), so a pulse in the last clock cycle of the frame counts for that frame.

The clock gate stays open for three edges after the frame end. The first synchroniser stage samples the disarmed flag at the first of them, and `ovlk` takes it as the second stage at the second. `ovlk` then holds until the second edge after the next frame's end.

| Edge after the frame end | Action |
| --- | --- |
| 0 (frame end) | Flags disarmed, frame counted as quiet if a channel was awake |
| 1 | Flags sampled by the first synchroniser stage |
| 2 | `ovl1` and `ovl2` show the frame's flags |
| 3 | An overload sets `low_hold`, then the gate closes unless `en` is high |

One gain decision serves both channels. At each frame end in which at least one channel was awake, the frame is overloaded if the flag of any awake channel is set. A sleeping channel's flag stays clear, so it neither sets, clears nor counts anything, and a frame with no channel awake leaves the policy as it was. The policy updates whatever `auto_gs` was, so the history is kept while the automatic step is off.

| Frame | Effect on `low_hold` and the quiet count |
| --- | --- |
| Overloaded | `low_hold` set, count cleared |
| Quiet, woken in low gain | Count increased, and at `HOLD_FRAMES` `low_hold` and the count are cleared |
| Quiet, woken in high gain | `low_hold` and the count cleared |

With `auto_gs` high at the wake edge every awake channel wakes in low gain while `low_hold` is set. A steady overload therefore gives exactly one high-gain frame, the first, and after the overload ends the gain returns to high after exactly `HOLD_FRAMES` quiet low-gain frames. Reset clears `low_hold`, the count and both flags.

The frame is counted as quiet at its end, while `pd` and `gs` still show how it was woken, and an overload overrides that at the third edge. Keep `en` low for at least four clock cycles between frames. After a shorter gap the next wake edge comes before the ended frame's flags have crossed, so that frame is woken as if the ended frame had been quiet, and `ovlk` can change inside it. The overload still sets `low_hold` at the third edge, but a quiet frame woken in high gain after it clears it again.

## Registers and clock gating

| Register | Reset value | Function |
| --- | --- | --- |
| `reset_sync[1:0]` | `00`, cleared by `rst_n` | Reset release synchroniser, drives `reset_n` |
| `asleep` | 1 | Registered `en`, inverted, marks the wake edge and the frame |
| `pd1`, `pd2` | 1 | Output, loaded from the inverted `ch1_en` or `ch2_en` at the wake edge and set when `en` falls |
| `fc1`, `fc2` | 0 | Output |
| `gs1`, `gs2` | 0 | Output, loaded from the gain decision and the channel's enable at the wake edge alone and cleared with `asleep` |
| `ready` | 0 | Output |
| `count` | 0 | Edges since the wake edge, saturating at the larger parameter |
| `flag1`, `flag2` | 0, cleared at edges under reset | Overload flags, set asynchronously by `satk` while armed, cleared at the wake edge |
| `flag1_sync`, `flag2_sync` | 0 | First synchroniser stage of each flag |
| `ovl1`, `ovl2` | 0 | Output, second synchroniser stage, loaded at the second edge of the tail |
| `tail` | 0 | Edges left with the gate open after the frame end, loaded with 3 |
| `low_hold` | 0 | Wake in low gain while `auto_gs` is high |
| `quiet` | 0 | Quiet low-gain frames since `low_hold` was set |

Every register, the reset synchroniser included, is clocked by `gated_clk` from the kit clock gate `sg13g2_lgcp_1` (instance `clock_gate`). Its enable is `en | ~asleep | ~rst_n | ~reset_n | (tail != 0)`. A kit `sg13g2_or2_1` (instance `clock_hold`) in front of it takes `clk` and the inverted enable, which comes through `sg13g2_inv_1` (`hold_invert`) and `sg13g2_dlygate4sd3_1` (`hold_delay`), so it holds the gate's clock input `held_clk` high while the enable is low. In power-down with reset released and the tail over, the free-running clock reaches nothing but `clock_hold`'s input, and the clock gate's own clock inverters stand still. Reset clears `tail`, so the gate closes two edges after `rst_n` rises as before.

The raw `en` is part of the enable, so the edge that registers `en` is already let through. `en` comes from logic on `clk`, so it is stable during the low phase in which the gate's latch is open. The enable falls only after the gated edge that launched it, while `clk` is still high, and a rising enable can only let `held_clk` fall, so `held_clk` rises with `clk` alone. While the gate is closed, `held_clk` and `gated_clk` rest high, and the first gated edge of the next frame is the first rising edge of `clk` after `en` rises, as before. When `rst_n` falls, the synchroniser clears at once and `~reset_n` opens the gate, so the clock runs for as long as reset is held and the synchroniser is released by two gated edges. The delay cell makes an enable that falls while `clk` is low, after a glitch of `en`, reach the gate's latch about 0.6 ns before `held_clk` rises at the slow corner, so the gate passes no extra edge. The raw `rst_n` opens the gate as well, because in simulation a reset held from the start leaves the registers unknown until a gated edge clears the synchroniser. The latch is open only while `held_clk` is low, so the asynchronous change of `reset_n` cannot cut a pulse on `gated_clk` short.

Note these points when you take the block through synthesis and timing:

- `hold_invert`, `hold_delay`, `clock_hold` and `clock_gate` must be kept as instantiated. flow/lna_ctrl/pre_floorplan.tcl marks the nets `hold_early_n` and `hold_n` dont_touch, because the flow's timing repair would remove the delay cell as a spare buffer.
- The path from `en` to the `GATE` pin is a clock-gating setup check against the rising edge of `held_clk`.
- The enable reaches the clock again through `clock_hold`'s `B` pin, which closes a timing loop through the registers that drive it, and OpenSTA would break that loop inside the enable logic and leave their paths untimed. The sign-off timing script (flow/lna_ctrl/timing.tcl) therefore moves the enable net to a probe buffer with `B` held low. The enable must arrive at most half a clock period less 0.2 ns after each rising edge of `clk`, and no earlier than 0.05 ns after it, and the flow bench fails when OpenSTA reports a broken loop.
- The frame is held in `asleep`, not in `pd1` or `pd2`, because both of those stay high in a frame with no channel enabled.
- After `rst_n` rises, the sequencer needs two clock edges before it can register `en`.
- `flag1` and `flag2` have an asynchronous set from `satk & ~pdk & ready`. Synthesis maps each to a reset flip-flop with inverted data. Every path from `sat1` and `sat2` is false, and the arming terms are timed as recovery and removal checks.

## Building and testing

You need Icarus Verilog 13 on the `PATH` and `PDK_ROOT` pointing at the kit. The kit's own Verilog models (`sg13g2_udp.v` and `sg13g2_stdcell.v`) are read from `$PDK_ROOT` as libraries. Run make from the project root, or from anywhere with `-f` and the path of `mk/rtl.mk`.

| Target | Result |
| --- | --- |
| `make -f mk/rtl.mk rtl` | Compiles `build/rtl/lna_ctrl.vvp` for d_cosim |
| `make -f mk/rtl.mk ctrl-tb` | Compiles and runs the testbench `rtl/tb_lna_ctrl.sv`, and fails unless both counts are 0 |
| `make -f mk/rtl.mk ctrl-bench` | Runs the same testbench for the sign-off bench `ctrl`, and fails only if it does not finish |
| `make -f mk/rtl.mk ctrl-cosim` | Runs `tests/cases/ctrl_cosim.sp` |
| `make -f mk/rtl.mk ctrl-gate-leak` | Runs `tests/cases/ctrl_gate_leak.sp` |

Icarus does not support the kit's edge-sensitive `ifnone` paths and prints a "sorry" line for each of them. The build hides those lines and the other kit warnings, and shows everything else.

The testbench drives two instances, one with the default parameters and one with `FC_CYCLES` = 2, `WAKE_CYCLES` = 5 and `HOLD_FRAMES` = 2, and compares every output of both with a model in every low phase of `clk`. It also checks that the gated clock runs exactly when the sequencer is busy, the tail included. The model registers `ch1_en`, `ch2_en` and the gain decision at the wake edge and clears them when `en` falls. It keeps each instance's flags, set by `sat1` and `sat2` at any time while armed, and its own `ovl` bits, `low_hold` and quiet count. The stimulus asserts reset with the clock running and `gs_req` high, holds `en` high for 30 cycles, drops `en` for one cycle during a wake and for two cycles after `ready`, and asserts reset in the middle of a wake. Both channel enables are high through these cases and the gain-step cases that follow, each of which adds a named check of `pd1`, `gs1`, `pd2` and `gs2` to the model comparison:

- `gs1` and `gs2` low and known after reset, and low in power-down with `gs_req` high
- a frame with `gs_req` high at the wake edge and one with it low, with `gs_req` toggled at the edge after the wake edge and at every edge after it
- `gs1` and `gs2` falling at the edge at which `pd1` and `pd2` rise, with `gs_req` high
- a new request taken at the wake edge after a one-cycle drop of `en`
- `gs1` and `gs2` cleared at once when reset is asserted during a frame with both high

The channel cases run one frame each. The selection and the request are set before the wake edge, inverted just after it and then toggled at every edge for eleven edges, so any of them that leaks into the frame shows. Each frame has named checks of `pdk`, `fck` and `gsk` of both channels at the wake edge, after the toggling and at the edge at which `en` falls, and of `ready`.

| Case | `ch1_en`, `ch2_en` at the wake edge | `gs_req` at the wake edge | Expected in the frame |
| --- | --- | --- | --- |
| Channel 1 alone | 1, 0 | 1 and 0 | Channel 1 awake with `gs1` = `gs_req`, channel 2 asleep with `gs2` low |
| Channel 2 alone | 0, 1 | 1 and 0 | Channel 2 awake with `gs2` = `gs_req`, channel 1 asleep with `gs1` low |
| Both channels | 1, 1 | 1 and 0 | Both awake with the same gain step |
| No channel | 0, 0 | 1 and 0 | Both asleep with `gs1` and `gs2` low, `ready` still rising |
| Selection swapped in a one-cycle gap | 1, 0, then 0, 1 | 1 | Channel 1 in the first frame, both asleep in the gap, channel 2 in the second |
| Reset during a wake of channel 2 alone | 0, 1 | 1 | Every output at its reset value at once |

The overload cases follow with `auto_gs` high and `gs_req` low, and both channels awake unless the case says otherwise. Each frame is 16 edges long and is followed by five edges with `en` low. `sat1` and `sat2` are driven at times that are not aligned to `clk`, either as a pulse timed from the wake edge or as a level. Each frame checks `gs1`, `gs2`, `ovl1` and `ovl2` of both instances at the wake edge, inside the frame, before and at the frame end, and at the first three edges of the tail, where `ovl` must change at the second. The expected gain step of every frame is written in the case. After a quiet low-gain frame the instances differ, because each returns to high gain after its own `HOLD_FRAMES`. Cases that leave `low_hold` set end with a quiet frame woken with `auto_gs` low, which clears it.

| Case | `sat` | Expected |
| --- | --- | --- |
| No overload | none | High gain in this frame and the next |
| `sat` before `ready` | 20 ns pulse from 12.7 ns after the wake edge | Ignored, `ovl` 0, next frame in high gain |
| Overload in a high-gain frame | 23.3 ns pulse on channel 1 after `ready` | `ovl1` 1, next frame in low gain |
| 2 ns pulse | 2 ns on both channels | Counted |
| `sat` in the last clock cycle | 2 ns ending 1.6 ns before the frame end | Counted for that frame |
| `sat` just after the frame end | 2 ns from 2.6 ns after the frame end | Ignored |
| `sat` high across `ready` | 90 ns from before `ready` to after it | Counted |
| Overload in a low-gain frame | high-gain overload, a quiet frame, then an overload in low gain | Quiet count restarted, `HOLD_FRAMES` quiet low-gain frames after it |
| Steady overload over 12 frames | level on channel 1 | Exactly one high-gain frame, the first |
| Overload that ends | none after the steady overload | High gain again after exactly `HOLD_FRAMES` quiet low-gain frames |
| `auto_gs` changed inside a frame | overloads keep `low_hold` set | Gain step from `auto_gs` at the wake edge only, and a quiet frame woken with `auto_gs` low clears `low_hold` |
| Reset in a gain sequence | overload, then reset inside a low-gain frame | Every output at its reset value, next frame in high gain |
| Reset in the tail | overload, reset at the second edge of the tail | `ovl` stays 0, next frame in high gain |
| One channel overloaded | channel 2, then channel 1 | Both channels in low gain in the next frame |
| Overload in alternating frames | eight frames, odd ones overloaded | Low gain from the second frame until `HOLD_FRAMES` quiet frames after the last overload |
| Channel asleep | `sat2` with channel 2 asleep, and both with no channel awake | `ovl` 0, next frame in high gain |
| Sleeping frames not counted | frames with no channel awake, overloaded and woken with `auto_gs` low, between quiet frames of channel 1 | Only the frames of channel 1 count |
| Two-cycle gap | overloads in two frames separated by two cycles | Second frame in high gain with `ovl` changing at its wake edge, third in low gain |
| `ovl` timing | channel 1, channel 2, channel 1 alone with both `sat` high, then none | Each frame's flags from the second edge of its tail until that of the next frame |

Reset is checked at power-up and in all four reset cases, with every output of both instances compared with its reset value. An unknown bit there, or in any low phase after reset, counts in `unknown_outputs`. The testbench prints one line for each case as it starts and ends with exactly these two lines.

```
failures = 0
unknown_outputs = 0
```

The sign-off bench judges the two counts itself, so `ctrl-bench` leaves a failed check to the rows `ctrl_bench` and `ctrl_reset`. A bench that exits non-zero gives no figure, and the planted faults would then read as a broken bench rather than a failing row. tests/faults/fc_one_cycle_late.patch releases `fc1` and `fc2` a cycle late, and tests/faults/gs_passthrough.patch loads `gs1` and `gs2` at every edge of a frame, so a change of `gs_req` or `auto_gs` inside the frame reaches the gain step of each awake channel. tests/faults/hold_counts_flagged_frames.patch leaves the quiet count alone when an overload sets `low_hold`, so overloaded low-gain frames count towards `HOLD_FRAMES` and the gain returns to high too early. Each patch was applied with `patch -p1` to a copy of the tree, where `ctrl-bench` exited with status 0 and printed the counts below.

| Patch | `failures` | `unknown_outputs` |
| --- | --- | --- |
| fc_one_cycle_late.patch | 223 | 0 |
| gs_passthrough.patch | 174 | 0 |
| hold_counts_flagged_frames.patch | 149 | 0 |

`signoff run signoff/rostra_lna.toml --only faults` can run the planted faults alone, but it first runs the whole specification in a clean copy with one job. Run that way with `-j 2`, it stopped every fault at its 60-minute time-out before the clean run had finished, so it gave no verdict on either patch. The faults are judged in the whole sign-off run.

The SPICE targets copy the kit's `.spiceinit` into a run folder under `build/rtl/run`, replace `$ROOT` in the deck with the project root and run `ngspice -b run.sp` there with `PDK=ihp-sg13g2`, as the bench harness does.

## Co-simulation in ngspice

`circuits/lna_ctrl_cosim.sp` contains the subcircuit `lna_ctrl_cosim clk rst_n en ch1_en ch2_en gs_req auto_gs sat1 sat2 pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 vcc vss`. Its inputs are compared with `vcc/2` by ADC bridges and reach the d_cosim instance as one input vector, and the compiled logic returns its outputs as one output vector, both in the port order of `rtl/lna_ctrl_cosim.sv`. The bridges have a delay of 1 ps, so `sat1` and `sat2` reach Icarus at their own crossing times and not at a clock edge. A 2 ns pulse on `sat1` 3.37 ns after an edge, in a frame with `auto_gs` high, gave `ovl1` at the second edge after the frame end and low gain in the next frame. 50 ps DAC bridges scaled to `vcc` drive `sg13g2_buf_1` cells on the six channel outputs, so the switches see a real driver and every output follows the supply. `ready`, `ovl1` and `ovl2` are driven from scaled bridges without a buffer.

The single-channel benches (wake-up, function and power-down, in both gain modes) drive the chain from channel 1. `ch1_en` is held high and `ch2_en` low, each through 50 ohm like `gs_req`, `pd1`, `fc1` and `gs1` drive the chain's PD, FC and GS, and `pd2`, `fc2` and `gs2` are left open. Every bench ties `auto_gs`, `sat1` and `sat2` to ground and leaves `ovl1` and `ovl2` open.

The subcircuit file reads `sg13g2_stdcell.spice` through the sourcepath that the kit's `.spiceinit` sets. The deck that uses the subcircuit must define the d_cosim model at top level, with the path to the compiled logic.

```
.include $ROOT/circuits/lna_ctrl_cosim.sp
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]
```

Icarus opens the file relative to the folder that ngspice runs in. The sign-off benches run six folders below the project root (build/signoff/NAME/spec/BENCH/CORNER), so their decks climb six levels. If you give `signoff sim` a folder of its own with `--out`, place it two levels below the root (for example build/sims/sim_wakeup), so that the run folder is again six levels down. An absolute path through `$ROOT` would break wherever the root has a capital letter, because ngspice folds the `.model` line to lower case. The test decks under tests/cases, which the make targets run in build/rtl/run/NAME, use `$ROOT` and so need a root in lower case. The subcircuit finds the top-level model by name.

The compiled top is `lna_ctrl_cosim` in `rtl/lna_ctrl_cosim.sv`, which wraps `lna_ctrl` and exports its outputs unchanged. d_cosim holds every output at 0 through the operating point, before Icarus has run, so the operating point shows both channels awake with `fck` and `gsk` low. The wake-up bench takes each collector current's final value from that operating point, in the same sample. Icarus then raises `pd1` and `pd2` at the first clock edge while reset is asserted, so the chain is powered down long before `en` rises. Once Icarus runs, an unknown `pdk` is driven high and an unknown `fck`, `gsk` or `ready` low.

Keep these limits in mind when you write a deck:

- ngspice converts the whole `.model` line to lower case, quoted strings included, so an absolute path must contain no capital letters and no spaces.
- The compiled logic can run once per ngspice process. A deck must hold a single analysis, and a `.control` block that calls `run` in addition to a `.tran` line in the netlist makes ngspice run a second pass with frozen logic, whose measurements fail.
- A second instance of `lna_ctrl_cosim` in the same deck crashes ngspice.
- If the `.vvp` file cannot be opened, ngspice prints "Unable to open input file" and still exits with status 0. The outputs then stay in power-down.

## Results

`ctrl_cosim` runs at the typical corner, 1.2 V and 27 C. The clock rises at 10 ns and every 10 ns after, `rst_n` is released at 22 ns and `en` is high from 45 ns to 175 ns. `ch1_en` and `gs_req` rise at 35 ns, and inside the frame, at 95 ns, `gs_req` falls and `ch2_en` rises. Channel 1 must therefore wake in the low-gain mode and channel 2 must sleep through the frame. Times are taken at `vcc/2` on the buffer outputs. The `gs1` edges are measured only from 50 ns to 51 ns and from 179 ns to 181 ns, so a `gs1` edge anywhere else fails the run.

| Event | Time (ns) |
| --- | --- |
| `pd1` falls | 50.165 |
| `fc1` rises | 50.170 |
| `gs1` rises | 50.170 |
| `fc1` falls | 60.164 |
| `ready` rises | 150.064 |
| `gs1` falls | 180.165 |
| `pd1` rises | 180.169 |

`gs1` stays at 1.198 V or above from 51 ns to 180 ns, through the withdrawn request at 95 ns. `pd1` is low at the operating point, rises at the first clock edge under reset (10.170 ns) and then stays at 1.2 V until the wake edge. From 15 ns to 200 ns `pd2` stays at 1.191 V or above, and `fc2` and `gs2` stay at 0.58 mV or below. The least `pd2` and the greatest `fc2` and `gs2` fall at 50.11 ns, as channel 1's buffers switch on the shared supply feed. The six buffers draw 0.54 nA from `vcc` while idle. At 1.14 V and 1.26 V, in runs made with the single-channel logic before `gs` was added, the outputs swung to the supply and the edges moved by about 10 ps.

`ctrl_gate_leak` measures the transistor-level `clock_hold` and `clock_gate` cells in power-down, with the OR gate's `B` input high and the 100 MHz clock running on its `A` input, at 1.26 V and 125 C, averaged over ten whole clock cycles on the cells' own supply. It adds the static current of two `sg13g2_buf_1` cells holding `pd` high and `fc` low. The deck runs at `mos_tt`, and the other corners were run by changing its `.lib` line. Each supply comes through 1 nH and 0.3 ohm. The last column comes from a copy of the deck with `clk` straight on the clock gate's input, as it was before the clock hold. Every cell comes from the kit's SPICE netlist.

| Corner | Clock hold and clock gate (uA) | Buffers (uA) | Total (uA) | Clock gate with the clock on its input (uA) |
| --- | --- | --- | --- | --- |
| `mos_tt` | 0.034 | 0.007 | 0.042 | 1.304 |
| `mos_ss` | 0.014 | 0.001 | 0.015 | 1.262 |
| `mos_ff` | 0.109 | 0.037 | 0.146 | 1.394 |

The power-down budget for the logic is 2.5 uA. With its input held, the clock gate draws its leakage alone, where its own clock inverters drew nearly all of its current with the clock on its input. These figures leave out the flip-flops. The power-down benches below count them, with the whole routed netlist.

## Place and route

`make flow` takes `rtl/lna_ctrl.sv` through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, /opt/orfs/flow by default) on the ihp-sg13g2 platform at 100 MHz. It runs the flow's own Makefile with `WORK_HOME` set to build/flow and two threads, and writes nothing into `$FLOW_HOME`. It ends with the flow's own CDL target, which writes the routed netlist as the subcircuit `build/flow/results/ihp-sg13g2/lna_ctrl/base/6_final.cdl`. The whole flow runs again whenever the RTL or a design file in flow/lna_ctrl changes, and `make flow-clean` removes its output. The flow's `make lvs` fails as installed and is not used.

| File in flow/lna_ctrl | Content |
| --- | --- |
| `config.mk` | Design configuration |
| `constraint.sdc` | Clock, port budgets, drive and load |
| `post_cts.tcl` | Timing repair once the clock tree is built |
| `tracks.tcl`, `fastroute.tcl` | Routing tracks on the cell grid, and the global router's layers |
| `timing.tcl` | Routed timing for the sign-off bench `flow` |

| Setting | Value |
| --- | --- |
| Front end | Yosys's built-in `read_slang` |
| Timing corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty |
| Die, core | 95 um by 95 um, core 60 um by 60 um |
| Hold margin | 0.1 ns |
| Port buffers | outputs only |
| Clock tree | at most 8 sinks a cluster, buffers every 100 um |
| Routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | `sg13g2_fill_1` and `sg13g2_fill_2`, no decaps |

The die is set by the stock power grid, whose TopMetal straps need a core of about 54 um each way. The inputs are not buffered, because every cell leaks in power-down. At `fast_cold` and 125 C an input buffer drew about 19 nA, and leaving out the nine of them lowered the power-down bench from 4.946 uA to 4.779 uA against its limit of 5 uA. The flow's repair after the clock tree is skipped, and `post_cts.tcl` reads the SDC again with the clock propagated and repairs setup and hold at both corners before the detailed placement. The SDC's path comes in the variable `LNA_CTRL_SDC`, since the flow has dropped `SDC_FILE` by then.

| Port | Constraint |
| --- | --- |
| `clk` | 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| `en`, `ch1_en`, `ch2_en`, `gs_req`, `auto_gs`, `rst_n` | Input delay 0.2 ns to 2.0 ns, driven by `sg13g2_buf_4` |
| `sat1`, `sat2` | False path from the port, driven by `sg13g2_buf_4` |
| `pd1`, `fc1`, `gs1`, `pd2`, `fc2`, `gs2`, `ready`, `ovl1`, `ovl2` | Output delay 0 ns to 2.0 ns, 20 fF load |

`sat1` and `sat2` also get an input delay of 0 ns, which only keeps the check for inputs without a delay quiet.

The clock hold and the clock gate stay the instantiated cells `hold_invert`, `hold_delay`, `clock_hold` and `clock_gate`. `clk` reaches `clock_hold` alone and `held_clk` reaches `clock_gate` alone, so the tree is built on `gated_clk` alone.

| Cells of the routed netlist | Count |
| --- | --- |
| `sg13g2_dfrbpq_1` flip-flops, `flag1` and `flag2` among them with inverted data | 25 |
| `sg13g2_inv_1`, `sg13g2_dlygate4sd3_1` and `sg13g2_or2_1` of the clock hold | 3 |
| `sg13g2_lgcp_1` clock gate | 1 |
| `sg13g2_buf_2` clock buffers | 5 |
| `sg13g2_dlygate4sd3_1` hold delays, on `en`, `ch1_en`, `ch2_en`, `gs_req`, `rst_n`, one internal net and between the reset synchroniser's stages | 7 |
| `sg13g2_buf_1` output buffers | 9 |
| `sg13g2_buf_1` from placement | 4 |
| `sg13g2_tiehi` | 1 |
| Logic gates | 67 |
| Total | 122 |

The flow leaves its fill cells out of `6_final.v` and `6_final.cdl`, and their SPICE subcircuits hold no devices. It placed no tap, decap or antenna cell.

### Routed netlist in SPICE

The flow's CDL target runs `write_cdl -masters` with the platform's `CDL_FILE` (`platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl`). Its subcircuit, as the benches instantiate it, is `lna_ctrl auto_gs ch1_en ch2_en clk en fc1 fc2 gs1 gs2 gs_req ovl1 ovl2 pd1 pd2 ready rst_n sat1 sat2 VDD VSS`. The ports come in the routed design's order, which is alphabetical, and every cell's power pins go to `VDD` and `VSS`. write_cdl wraps this header onto a `+` continuation line. A new port can move the others, so `make flow` joins the header and checks it on every call, and stops if it differs. benches/powerdown.sp, benches/powerdown_lowgain.sp and benches/rx2_powerdown.sp must then be changed with it. They tie `auto_gs`, `sat1` and `sat2` to ground and leave `ovl1` and `ovl2` open.

`make flow` then writes build/flow/lna_ctrl_wired.cdl, the same subcircuit with one capacitor to `VSS` for each net and one between each pair of coupled nets, from the flow's own extraction `6_final.spef` (rostra_lna/wireload.py, about 0.3 pF in all). The script stops if a cell of the netlist is not a `[[cell]]` with `parasitics = "c"` in the chain's and the two channels' configurations and in the crossings, because the benches take every kit cell from its own layout, extracted as the drawn cells are. ngspice reads the file as it is written. The CDL masters and the kit's SPICE cells have the same pin order for all 84 cells. ngspice takes the upper-case `.SUBCKT` and `.ENDS`, the `+` continuation lines and escaped bus names such as `count\[0\]` as they are. The `$` inside instance names such as `Xpd$_DFF_PN1_` is kept too, because `$` starts a comment only after a blank. Before the bench was moved to the CDL, it was compared instance by instance with the netlist that the project's own converter wrote from `6_final.v`. The two held the same 51 instances on the same nets, and the converter was then removed.

The power-down bench (benches/powerdown.sp) runs `lna_ctrl_wired.cdl` with every kit cell from its extracted layout. Its `VDD` is the bench's VCC node behind the 1 nH and 0.3 ohm feed. The 100 MHz clock comes through 50 ohm with 50 ps edges, `rst_n` is released at 4 ns, `en` and `gs_req` stay low, `ch1_en` is held high and `ch2_en` low, so the sequencer's own `pd1` and `fc1` hold the chain in power-down. The flow buffers every output with its own `sg13g2_buf_1` cells, so `pd1` and `fc1` drive PD and FC directly, and `pd2`, `fc2` and `gs2` are left open. `gs1` drives the chain's GS pin, the gates of the gain-step switches behind their 5.2 kohm resistors. The co-simulation deck keeps its own buffers, because its outputs come from ideal bridges.

### Results

The flow figures come from `make flow` in an empty build/flow, followed by `signoff sim signoff/rostra_lna.toml flow --corner tt`. The bench runs `python -m rostra_lna.flow build/flow`, which times `6_final.odb` with the flow's extracted `6_final.spef` at both corners in one openroad session, with derates of 0.95 early and 1.05 late. Both corners read the same SPEF, because the flow's extraction rules hold one corner. The violations are the router's own count, which must agree with its DRC report.

| Figure | Value | Limit | Worst path |
| --- | --- | --- | --- |
| `setup_slack_ns` | 0.906 | at least 0 | `en` port through its hold delay, the enable logic and `hold_delay` to the clock hold, slow corner |
| `hold_slack_ns` | 0.105 | at least 0 | `flag1` to `flag1_sync`, fast corner |
| `route_violations` | 0 | 0 | |

The worst setup path is the clock hold's, which has half a clock period. The paths to the output ports have at least 6.47 ns. The removal checks of the flags' set against the arming terms from `ready` have 0.17 ns at the fast corner. These figures come from the logic of commit 3766816, and `make flow` took about 80 s on two threads, the CDL included.

The power-down current into VCC, chain and sequencer together, is taken at 1.26 V and 125 C and averaged from 41 ns to 81 ns. The second bench holds `gs_req` high, which must not reach `gs1` while the chain sleeps. The figures below come from the CI run of commit d188821 (rows powerdown_current, lowgain_powerdown_current and rx2_powerdown), with every kit cell from its extracted layout and the routed wires' capacitance.

| Corner | `powerdown` (uA) | `powerdown_lowgain` (uA) | `rx2_powerdown` (uA) | Limit (uA) |
| --- | --- | --- | --- | --- |
| `tt` | 0.750 | 0.754 | 0.781 | 5 |
| `slow_cold` | 0.155 | 0.156 | 0.168 | 5 |
| `slow_hot` | 0.155 | 0.156 | 0.168 | 5 |
| `fast_cold` | 3.517 | 3.539 | 3.634 | 5 |

Nearly all of the current is the sequencer's leakage. At `fast_cold`, `pd1` stayed at 1.260 V and `fc1` and `gs1` at 0.035 mV and 0.032 mV or below (`signoff sim signoff/rostra_lna.toml powerdown --corner fast_cold` at commit 3766816, 3.517 uA). In a copy of that deck with a separate supply on every cell, before the clock hold, the 25 flip-flops drew 1.81 uA, the clock gate 1.63 uA, the seven hold delays 0.28 uA, the thirteen `sg13g2_buf_1` cells 0.25 uA and the clock buffers 0.18 uA. The same three benches on the logic before the clock hold read 5.047, 5.090 and 5.193 uA at `fast_cold`.

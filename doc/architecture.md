# rostra-lna architecture

rostra-lna is a 76 to 81 GHz low-noise amplifier for the receive channel of an automotive radar transceiver, on IHP SG13G2 at 1.2 V. Four common-emitter npn13G2 stages are matched with lumped coils and cap_cmim. The interstage networks are high-pass sections that roll off below the band. A series resonator to ground sits between the third and fourth stages, placed between two series caps, and suppresses the strong low-side gain of the chain at 55 GHz while the band stays flat. The high-pass sections add their own slope below the band. Each stage's collector coil returns to a decoupled supply node of its own, so the chain is stable on a real supply feed. The bias is a set of HBT current mirrors fed from one bench reference current. A small control block wakes the chain for each chirp frame, and a fast-charge path shorts the feed resistors while the chain wakes.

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
GS --> lna_step: NMOS shunts at N2 and N3 (behind DC-block caps CG2, CG3) and at N4
RFOUT --> lna_detect (threshold by GS, off with PD) --> SAT --> lna_ctrl sat1 --> ovl1, and the gain decision
```

Each stage k has its RF transistor Qk, an emitter coil LEk to VSS, a collector coil LCk to VCC, a series coupling cap CSk, and on its input a shunt coil LBk from the base-side node Nk to the feed node Fk. The bypass cap CBk at Fk is the RF ground of LBk. An R-C stabilising pair (rppd across cap_cmim) sits in series with each base. The interstage network between two stages is therefore a shunt coil, a series cap and a shunt coil, a high-pass pi. LCk returns to the stage's decoupled node Dk rather than to VCC.

## Blocks

| Block | File | Contents | Drawn |
|---|---|---|---|
| rostra_lna | circuits/rostra_lna.sp | Top level as named sections: lna_input, lna_stage1 to lna_stage4, lna_resonator, lna_gain_step and lna_output, wired as lna_chain around the core by rostra_lna | no (coils and section passives stay schematic with wire loads) |
| lna_core | circuits/lna_core.sp | Q1 to Q4, the master mirror QM with its base-compensation resistor RBM, RB1 to RB4, CB1 to CB4, the master bypass CM, the PD and FC switches and the FC inverter | yes, by layout/lna_core.py |
| lna_filter | circuits/lna_filter.sp | RS, RP and CF of the resonator (the coil LF is outside) | yes, by layout/lna_filter.py |
| lna_step | circuits/lna_step.sp | The gain-step switches: three NMOS shunts to VSS with their gate resistors, and the bleed resistors of the two DC-blocked drains | yes, by layout/lna_step.py |
| lna_detect | circuits/lna_detect.sp | Overload detector on RFOUT: the detector and replica pair QD and QR with its collector mirror, the two threshold dividers and tap switches, two gain stages, the output inverter, the supply switch and the wake-up hold of SAT | no (rostra_lna.sp includes it, with wire loads at the top level) |
| coil | circuits/coil.sp | Lumped coil or line with Q of 15 at 79 GHz in two variants, a fixed series R = 2 pi 79 GHz L / 15, and a ladder L1 + (L2 across R2) whose resistance rises about as the square root of frequency | never |
| rostra_lna_rx2 | circuits/rostra_lna_rx2.sp | Two channels: two lna_chain instances around lna_core2 on one VCC and VSS | no |
| lna_core2 | circuits/lna_core2.sp | The two channels' cores, lna_core twice, with a VSS guard between them | yes, by layout/lna_core2.py |
| lna_ctrl | rtl/lna_ctrl.sv | Wake sequencer with the kit clock gate and the clock hold in front of it, synthesisable SystemVerilog | through the stock OpenROAD flow |

The kit's cap_cmim model has no inductance, while its cap_rfcmim model of the same plates has about 8.8 pH + 0.45 pH per um of side in series at 79 GHz with 2 um feeds. Every cap in the top level is therefore an lna_mim, a cap_cmim with that inductance and the model's 0.5 ohm of feed resistance in series as explicit estimated parasitics, and the resonator section carries CF's own 12.4 pH beside its 73 pH coil. The caps inside lna_core cannot carry such an element without breaking LVS, so each bypass cap CBk is eight plates of 12.7 um in parallel, series-resonant near 85 GHz, and the chain is run once more with every core plate's inductance added (`make rfcmim-run`).

Every HBT is a whole npn13G2 unit (Nx = 1), repeated as instances, never m= and never Nx > 1. Each unit runs at IU of about 1.2 mA. In the kit's model a unit's fT rises from 274 GHz at 0.7 mA to about 340 GHz at 2 to 2.5 mA, and its unilateral gain at 80 GHz is within 0.5 dB of its peak from 1.2 mA up. Each stage has N = 4 units (4.8 mA), so the stages draw 19.2 mA. Stage 2 carries 50 pH of emitter degeneration, which trades gain for input P1dB, because stage 4 compresses first. Stage 3 carries 18 pH, which holds its own two-port's Rollett k above 1 (1.13 at fast_cold), and with its 5 pH of wiring alone that k was 0.67 between 57 and 79 GHz.

## Supply and decoupling

The four collector coils used to share VCC, and nothing on chip grounded it at RF. With VCC fed through 100 pH and 0.3 ohm (about 150 um of supply line) that chain had a Rollett k of -3.6 near 53 GHz, and with a 1 nH bond wire it oscillated in the transient. Each stage's collector coil LCk now returns to its own node Dk. Dk is grounded by CDk, eight 12.7 um cap_cmim plates in parallel (about 1.95 pF) with their plate and feed parasitics, series-resonant near 85 GHz like the bias bypass, and is fed from VCC through RDk, an rsil of about 10 ohm. RDk damps the resonance of the supply feed with the decoupling and separates the stages at RF. It drops about 48 mV at 4.8 mA, which leaves each collector near 1.1 V at 1.14 V. Every bench feeds VCC from its source through an inductor of .param lsup and 0.3 ohm in series. The sp bench runs the chain at lsup of 0, 100 pH and 1 nH and reports the worst of the three for every chain figure, and every other bench runs at 1 nH.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| RFIN | rostra_lna | RF | 50 ohm, a pad of the die, DC-shorted to VSS by LESD and DC-blocked from the chain by CIN |
| RFOUT | rostra_lna | RF | 50 ohm. Not DC-blocked: the output coil returns to VSS through RO (50 ohm), so the next stage must be AC-coupled |
| VCC, VSS | rostra_lna | supply | 1.2 V +-5 %, ground and substrate. lna_ctrl shares VCC |
| IREF | rostra_lna | in | Bench reference current M IU = 2.4 mA sourced into the pin, which sits at one VBE |
| PD | rostra_lna | in | 1.2 V CMOS, high powers the chain down |
| FC | rostra_lna | in | 1.2 V CMOS, high shorts RB1 to RB4 |
| GS | rostra_lna | in | 1.2 V CMOS, high selects low gain |
| SAT | rostra_lna | out | 1.2 V CMOS, high while the output is above the overload threshold of the gain mode, low while PD is high. Drives a sg13g2_buf_1 input and about 10 fF of wire. The two-channel IP has SAT1 and SAT2 |
| clk | lna_ctrl | in | 100 MHz |
| rst_n | lna_ctrl | in | Asynchronous assert, synchronous release |
| en | lna_ctrl | in | Frame enable, synchronous to clk |
| gs_req | lna_ctrl | in | Gain-step request, synchronous to clk, taken at the wake edge of each frame |
| auto_gs | lna_ctrl | in | Lets the overload policy step the gain, synchronous to clk, taken at the wake edge of each frame |
| sat1, sat2 | lna_ctrl | in | Each channel's SAT, asynchronous |
| ch1_en, ch2_en | lna_ctrl | in | Channel enables, synchronous to clk, taken at the wake edge of each frame. The single chain is channel 1 |
| pd1, fc1, gs1, pd2, fc2, gs2 | lna_ctrl | out | pdk = not awake, high all frame in a channel not enabled at the wake edge. fck high for FC_CYCLES clocks after the wake edge. gsk = gs_req or (auto_gs and the policy's hold) as registered at the wake edge, low while pdk is high |
| ready | lna_ctrl | out | High WAKE_CYCLES clocks after the wake edge, in a frame with no channel enabled too |
| ovl1, ovl2 | lna_ctrl | out | Each channel's overload flag of the last frame, from the second edge after its end until the second edge after the end of the next |

lna_ctrl registers en, so pd falls at the first clock edge after en rises. fc rises on the same edge and falls FC_CYCLES (1) edges later. When en falls, pd rises and fc and ready fall at the next edge. Reset leaves pd high and fc and ready low. Every register, the reset synchroniser included, is clocked through the kit clock gate sg13g2_lgcp_1, whose enable is high while en is high, while a frame is running, while rst_n or the synchronised reset is asserted and while the tail that carries the overload flags across the frame end lasts. A kit sg13g2_or2_1 in front of the gate, fed with the inverted enable through a kit delay cell, holds the gate's clock input high while that enable is low, so in power-down the free-running clock reaches nothing but the OR gate's input and the clock gate's own inverters stand still. The enable falls only after the gated edge that launched it, while clk is still high, and a rising enable can only let the held clock fall, so the held clock rises with clk alone. The delay makes an enable that falls while clk is low, after a glitch of en, reach the gate's latch before the held clock rises. The sign-off timing moves the enable net off the OR gate to a probe, so that OpenSTA breaks no loop through it, and holds the enable's arrival within the high phase of clk. en is ignored until two clock edges after rst_n rises. In the wake-up and function benches lna_ctrl runs as RTL in ngspice's d_cosim with Icarus, and its pd and fc reach PD and FC through kit sg13g2_buf_1 cells. The power-down benches run the routed netlist of lna_ctrl from the stock OpenROAD flow, whose own output buffers drive PD and FC, with the clock running, every kit cell taken from its own layout extracted as the drawn cells are, and the wire capacitance of the flow's own extraction on every routed net.

## Gain step

A strong echo from a target a metre away compresses the chain, whose input P1dB is about -25 dBm at tt and -31 dBm at fast_cold. GS high drops the gain by at least 15 dB and gains about as much in headroom. The step must leave the high-gain mode, which is the amplifier of the specification, within 0.5 dB of its least in-band S21 and 0.2 dB of its noise figure before the step, at every corner, and must draw no DC current in either mode.

The step shunts three interstage nodes to VSS with lv NMOS switches (gate at GS, source at VSS, VGS of the full supply when closed). N2 and N3 sit at one VBE through their shunt coils, so their switches hang behind DC-block caps CG2 and CG3 (600 fF each, lna_mim of 20 um, series-resonant near 50 GHz with their plate inductance), and a 5.2 kohm bleed rppd holds each drain at VSS while the switch is open, so closing it moves no charge into the bias feeds. N4 carries no DC, because the resonator branch returns it to VSS through RP, so its switch sits on the node itself. Each gate is driven from GS through its own 5.2 kohm rppd, which leaves it floating at RF, so an open switch presents Cgd in series with Cgs and the three nodes share no RF path along GS. The switch carries no current in either mode, and the bias is untouched. A current step or a stage switched off was rejected: a pull-down at a feed node Fk draws about 4 mA through RBk from the master node and starves every stage, and a series switch in a feed adds its on-resistance to the base-current compensation.

| Switch | Node | Size | On-resistance at 79 GHz, tt | Off capacitance, tt |
|---|---|---|---|---|
| XM2A, XM2B | N2, behind CG2 | a stack: 10 um in 5 fingers over 48 um in 12 fingers | 70 ohm | 7.5 fF |
| XM3 | N3, behind CG3 | 32 um, 8 fingers | 19 ohm | 20.7 fF |
| XM4 | N4 | 12 um, 4 fingers | 51 ohm | 7.9 fF |

The figures are those of the drawn cell, extracted (`signoff run signoff/lna_step.toml`, bench step at tt). The N2 switch is a stack of two so that strong drive at RFIN holds each device within its gate and drain-source ratings (see Protection and ratings). Its lower device is almost five times as wide as the upper, so the stack's on-resistance stays below that of the single 8 um switch that it replaced (76 ohm).

The split follows three limits. A shunt at N2 costs the most noise figure in low gain, because only stage 1 is in front of it, but its open capacitance retunes N2 and buys back the gain that the other two cost. A shunt at N4 also loads the resonator branch, whose suppression depends on N4 being a high impedance at 55 GHz, so a large N4 switch takes the low-gain rejection with it (7.9 dB at slow_cold with 24 um there). N3 carries most of the step. The step is placed after stage 1 and before stage 4, so in low gain every later stage sees the attenuated signal and the input P1dB moves up by about the step.

The switch's on-resistance rises at slow_hot, where the chain also has the least gain, so the step is least there (about 16 dB) and the low-gain S21 stays above 0 dB. At fast_cold the step is about 25 dB.

| Figure | Limit | Plan at typical | Worst corner |
|---|---|---|---|
| Step at 79 GHz, high less low | at least 15 dB | about 21 dB | about 16 dB at slow_hot |
| Least in-band S21, low gain | at least 0 dB | about 6 dB | about 2.5 dB at slow_hot |
| Noise figure at 79 GHz, low gain | at most 15 dB | about 11 dB | about 13.6 dB at slow_hot |
| Rejection, low gain | at least 8 dB | about 13 dB | about 9.4 dB at slow_cold, ladder coil |
| S11, low gain | at most -6 dB | about -14 dB | about -12 dB at fast_cold |
| Input P1dB at 79 GHz, low gain | at least -15 dBm at tt and fast_cold | above -10 dBm | -7.9 dBm at fast_cold |
| High-gain S21 and NF, against the chain before the step | within 0.5 dB and 0.2 dB | 26.8 dB and 4.3 dB (26.8 dB and 4.41 dB before) | 18.4 dB at slow_hot (18.4 dB before) |
| DC current, either mode | at most 0.5 mA more than before | none | none |

lna_ctrl registers gs_req at the wake edge, the clock edge at which pd falls, holds gs until en falls, and clears it with pd, so the chain is never in low gain while powered down and a change of gs_req inside a frame does not reach GS. GS is driven by a kit sg13g2_buf_1 like PD and FC. In the transient benches the locked rows judge high gain with gs_req held low, and the low-gain rows come from copies of the wake-up, function, power-down and P1dB benches with gs_req (or GS) high. The low-gain wake-up also carries a -40 dBm 79 GHz tone from just before the enable edge and is met when every collector current is within 2 % of its final value (each averaged over one tone period) and the tone within 0.5 dB of its settled amplitude. The currents are judged over the whole 290 ns run as in high gain. The settled amplitude is the mean over the tone's last 10 ns, which start 100 ns after the enable edge, and a tone that still moves more than 0.1 dB inside that window fails. The tone then stops at a whole number of periods, so the solver takes long steps again.

In high gain CG2 and CG3 charge at wake through their bleeds (3.1 ns), and that current crosses RB2 and RB3 after the fast-charge window has closed, which adds 7 to 13 ns to the high-gain wake-up (about 31 ns at tt). Driving the switch gates with gs or fc would charge them through the closed switches, but would make GS high for the first clock of every frame, so the plan carries the longer wake-up instead.

## Ground

Every bench ties the chain's VSS, the ports' grounds, the supply's return and the reference to one node. Through a common inductance LG between the chain's VSS and that node, the output current returns through the input's ground, and at 79 GHz 2 pH is 1 ohm against about 30 dB of gain. The sp bench runs the chain on its 1 nH feed with LG of 0.5, 1, 2 and 5 pH in both modes and with each coil, and prints ground_tolerance_ph, the largest LG up to which k stays above 1, |Delta| below 1 and S11 at or below -6 dB. The project holds it to at least 1 pH at every corner. fast_cold, with the most gain, is the limit (1 pH in high gain). Low gain stands 5 pH at every corner.

## Second receive channel

rostra_lna_rx2 (circuits/rostra_lna_rx2.sp) holds two receive channels on one VCC pin and one VSS pin. Each channel is the single channel's lna_chain (input section, four stages with their own decoupled collector nodes D1 to D4, resonator, gain step and output section), unchanged. The two active cores are drawn as one cell, lna_core2, which places lna_core twice in the same orientation, channel 2 straight below channel 1, inside a VSS guard ring with a strip between them that carries every metal up to TopMetal1. The bypass plates of the two cores face each other across that strip, and every net of channel 2 extracts with the same capacitance as its twin. Both resonators use the drawn lna_filter and both gain steps the drawn lna_step.

```
RFIN1 --> lna_chain (channel 1) --> RFOUT1        RFIN2 --> lna_chain (channel 2) --> RFOUT2
               |  C, B, E, F of four stages            |
               +-------- lna_core2: core 1 | VSS guard | core 2 --------+
IREF1, PD1, FC1 --> core 1        IREF2, PD2, FC2 --> core 2        GS1, GS2 --> each chain's lna_step
VCC --> RDk of every stage of both channels (eight decoupled nodes)   VSS: one net, both channels and the guard
en, ch1_en, ch2_en, gs_req --> lna_ctrl --> pd1, fc1, gs1, pd2, fc2, gs2
```

Each channel keeps its own reference pin, master mirror, power-down and fast-charge switches. The PD switch pulls its master node to VSS, so a master node shared by both channels would let one channel's PD take the other's bias, and a frame could not wake one channel alone. Reusing the single core unchanged also keeps each channel's bias, wake-up and power-down figures those of the single channel. The user feeds IREF1 and IREF2 from two matched outputs of one reference, and the benches feed each 2.4 mA from its own ideal source, so the gain and phase match below covers the chain's own devices and not the reference's match. A 1 % error between the two references moves the gain difference by about 0.02 dB and the phase difference by about 0.3 degrees (5 % of channel 2's master mirror moves them by 0.10 dB and 1.6 degrees at tt). GS is per channel, so that the sequencer can leave a sleeping channel's switches open.

lna_ctrl gets ch1_en and ch2_en, registered at the wake edge of each frame as gs_req is. The wake edge is the first clock edge at which en is registered high, whatever the channels request, and the sequencer keeps a frame state of its own, so that the clock gate stays open from that edge until the edge that ends the frame. Channel k wakes in a frame only if chk_en was high at the wake edge. pdk falls, fck is high for FC_CYCLES clocks and gsk carries the registered gs_req for the awake channels alone. A sleeping channel keeps pdk high and fck and gsk low. ready rises WAKE_CYCLES edges after the wake edge in every frame. The single channel uses channel 1 with ch1_en held high and ch2_en low.

### Coupling between the channels

The channels meet in four places:

- The supply. Every stage of both channels hangs on the one VCC node behind its own RDk (about 10 ohm) and CDk (1.95 pF, series-resonant near 85 GHz). A stage's RF collector current reaches VCC through the divider of RDk and CDk, and the other channel picks it up through its own divider, so the supply path is two such dividers in series, each some 30 dB at 79 GHz, on the 1 nH feed. It is simulated in every two-channel bench.
- The ground. Both channels return to one VSS. Through a common inductance LG, channel 2's output current flows in channel 1's input ground. At 79 GHz LG of 1 pH is 0.5 ohm, and with the output current about abs(S21) times the input's, the isolation is roughly 200 / abs(S21) for 1 pH, some 14 dB at fast_cold (31 dB of gain) and 19 dB at tt, so 40 dB needs about 0.05 pH. rx2_isolation is judged with the ground ideal, the sp bench prints the isolation at LG of 0.05, 0.1, 0.5 and 1 pH, and the datasheet states what ground 40 dB needs.
- The even mode. Identical antennas drive both inputs in phase, so both output currents cross LG and each channel sees twice LG. The single chain stands 1 pH at fast_cold (ground_tolerance), so 0.5 pH common is the most that the two channels can stand without a retune, and rx2_ground_tolerance holds the even-mode two-port to at least 0.5 pH.
- The drawn core. lna_core2 is extracted with capacitance only, so the coupling between the cores through wiring capacitance is in every two-channel bench, and the substrate between them is not. The coils and section caps are lumped models, so the magnetic coupling between the two channels' coils is not in any bench. The datasheet states both.

### Budgets of the two channels

| Figure | Limit | Plan at typical | Allowance |
|---|---|---|---|
| Isolation, 76 to 81 GHz, ideal ground, 1 nH feed | at least 40 dB | above 60 dB through two supply dividers | 20 dB |
| Even-mode ground tolerance | at least 0.5 pH | 0.5 pH at fast_cold, 1 pH elsewhere (half the single chain's 1 pH and 2 pH) | none at fast_cold |
| Gain match at 79 GHz | at most 0.5 dB | 0.43 dB worst of 10 mismatch samples, 0.00 nominal | 0.07 dB |
| Phase match at 79 GHz | at most 5 degrees | 18.9 degrees worst of 10 mismatch samples, 0.01 nominal, not met (the kit's 10 % area spread per unit moves the junction capacitances) | none |
| DC power at tt, both awake | at most 64 mW | 48.2 mW measured, supply and both references | 16 mW |
| Power-down current, both channels, 125 C, 1.26 V | at most 5 uA | 0.78 uA at tt, 3.63 uA with ff transistors (the single channel's 0.75 and 3.52 uA with the same sequencer, and a second chain's share) | 1.37 uA with ff transistors |
| Wake-up, both channels | at most 100 ns | the single channel's 26 to 34 ns, the two references charging their own cores | 66 ns |

Each channel is also held, worst of the two, to the single channel's S21, S11, rejection, stability, noise and gain-step limits.

### Benches of the two channels

| Bench | Kind | Figures |
|---|---|---|
| rx2_sp | deck, ngspice's .sp from 1 to 150 GHz with four 50 ohm ports (RFIN1, RFOUT1, RFIN2, RFOUT2), one feed of 0, 100 pH or 1 nH with 0.3 ohm, both coils, both gain modes, ideal ground, then a common LG of 0.05 to 1 pH (isolation) and of 0.25 to 2 pH (even mode), read by the post script | each channel's band figures, the worse channel, isolation_db, isolation at each LG, even_ground_tolerance_ph |
| rx2_match | deck, the four-port at 79 GHz alone, nominal at every corner and over 10 mismatch samples at tt | gain_match_db, phase_match_deg |
| rx2_noise | deck, .noise at 79 GHz of each channel with each coil | nf_db (worst channel and coil) |
| rx2_wakeup | deck, transient with lna_ctrl in d_cosim waking both channels, no tone | wake_ns (every collector current of both channels), power_mw (supply and both references) |
| rx2_function | deck, transient with lna_ctrl in d_cosim waking channel 2 alone, a -40 dBm 79 GHz tone into both inputs, at tt | gain_db of channel 2, asleep_gain_db of channel 1 |
| rx2_powerdown | deck, both references off, the routed lna_ctrl holding both PDs high with the clock running, at 125 C and 1.26 V | idd_ua |
| core2_coupling (lna_core2 alone) | deck, AC transfer at 79 GHz through the drawn two-channel core, every pin loaded by the R and L that its chain presents there (taken from the bench core2_loads of the two-channel configuration at tt) | coupling_db (worst of the eight pairs from a stage-4 collector to a base of the other channel) |

The planted fault of the two channels is a slip in the top level that wires channel 2's stage-3 collector coil to channel 1's collector node C3 (not its decoupled node), which leaves channel 2's third transistor with an open collector, caught by rx2_gain_match on the short rx2_match bench.

The two-channel sp bench runs 22 four-port sweeps of two chains, about 5 s a corner, because ngspice's .sp solves each frequency once for all four ports, and the wake-up needs no tone. The whole configuration took 4 min 48 s of wall time and 12 min of CPU alone.

## Protection and ratings

RFIN is a pad of the radar die (RFIN1 and RFIN2 on the two-channel IP). RFOUT, IREF, PD, FC and GS are on-chip nets of the transceiver, and VCC and VSS are the die's core supply, which the transceiver clamps with its own supply pad cell. The input is therefore the one pin that a human-body-model discharge reaches directly, and the devices behind it are the most fragile of the chain: CIN, then Q1's base-emitter junction with a BVEBO of 1.0 V.

The protection is a shunt coil LESD (800 pH) from RFIN to VSS on the pad side of CIN, placed in lna_input so that every channel has it. A discharge has its energy below a few hundred MHz (a rise of 2 to 10 ns), where LESD is a fraction of an ohm, so the current returns to VSS through the coil's metal and CIN sees only the coil's own drop. At 79 GHz LESD is a shunt element of the input match, and CIN is retuned around it. At 800 pH its Q of 15 costs 0.034 dB of gain and 0.008 dB of noise figure at tt, and CIN alone (cut from 270 to 150 fF) restores the match, so every stage's own two-port is as it was. The kit's diode pair (diodevss_2kv and diodevdd_2kv) at the pad was compared on the sp and noise benches and rejected, because the junction capacitance and loss of a 2 kV diode pair at 79 GHz spend more than the budget below by themselves. LESD stays a lumped coil outside the drawn cells like every other coil, and the HBM benches use its ladder variant, whose DC resistance is a milliohm (a drawn coil's metal of about 1 ohm would put the pad about 1.2 V above VSS at the peak, far inside CIN's 15 V, by hand estimate). Its metal must carry the discharge's peak of about 1.33 A, which sets its width (datasheet).

### Ratings

Every device of the chain is held to the minimum ratings of the kit's SG13G2 Process Specification wherever a bench drives it hard.

| Device | Quantity | Rating | Section |
|---|---|---|---|
| npn13G2 | reverse VBE | 1.0 V (BVEBO) | HBT |
| npn13G2 | VCB | 3.8 V (BVCBO) | HBT |
| npn13G2 | VCE with the base held only by an off or turning-off mirror | 1.4 V (BVCEO) | HBT |
| sg13_lv_nmos, sg13_lv_pmos | gate-source and gate-drain | 1.65 V | NMOS |
| sg13_lv_nmos, sg13_lv_pmos | drain-source | 2.0 V (BVDSS) | NMOS |
| sg13_hv_nmos, sg13_hv_pmos | gate-source and gate-drain | 3.3 V, stated for gates of at least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS) and applied as it stands to the detector's 0.45 um switches | HV-NMOS, HV-PMOS |
| sg13_hv_nmos, sg13_hv_pmos | drain-source | 5.3 V (BVDSS) | HV-NMOS, HV-PMOS |
| cap_cmim | across the plates | 15 V | MIM Capacitor |

The stress measurement (rostra_lna.stress) reads the netlist that the run simulated, flattens it and lists every npn13G2, cap_cmim, lv MOS and hv MOS device of the chain with the names that ngspice gives its nodes, so no device can be left out by hand. It takes each device's peak of every quantity above from the run's raw file, over the whole run or a window, and prints the worst peak over its rating (stress_ratio) with the device that sets each class's worst. Every lv MOS of the bench is rated, the kit standard cells that hold or drive PD, FC and GS among them, because they sit on the chain's own rails. The detector's supply switches are thick-oxide (hv) devices and are held to the thick-oxide ratings. The supply pad cell that stands in for the transceiver's clamp in the HBM benches is built of hv devices too, which the measurement rates as well, though the clamp belongs to the transceiver.

### Human-body model

The HBM benches follow the pin combinations of ANSI/ESDA/JEDEC JS-001. 100 pF charged to +2 kV or -2 kV discharges through 1.5 kohm and 7.5 uH (a 5 ns rise) into the pin under test, with one supply pin grounded and every other pin floating. The chain is unpowered, so every node starts at 0 V. PD, FC and GS are held low by kit sg13g2_inv_1 cells on the chain's own VCC and VSS, as the unpowered transceiver would hold them, and IREF floats. Nothing ties VCC to VSS but the transceiver's supply clamp, stood in by the kit's core supply pad cell sg13g2_IOPadVdd, whose RC-triggered clamp is transistors of the kit. The datasheet names it as the clamp that the HBM ratings assume.

| Row | Discharge | Grounded | Path of the current |
|---|---|---|---|
| esd_hbm_vss | RFIN, +2 and -2 kV | VSS | LESD to VSS |
| esd_hbm_vcc | RFIN, +2 and -2 kV | VCC | LESD to VSS, then the clamp and the substrate junctions to VCC |
| esd_hbm_rfin_pair (two channels) | RFIN1, +2 and -2 kV | RFIN2 | LESD of channel 1, VSS, LESD of channel 2 |

Each row is the worst stress_ratio over both polarities and every device of the chain, at most 1, at every corner. The models hold no breakdown, so a figure above 1 says only that a device is overstressed, and a run that stops early is a failed row. Without LESD the +2 kV discharge drives CIN to about 3 kV and Q1's base-emitter far beyond 1 V.

### Strong drive and the supply edges

A close-in reflection or a neighbouring transmitter can drive RFIN far above the P1dB. The awake chain at fast_cold, the corner with the most gain and so the largest swing in the last stages, takes 20 ns bursts at 77 GHz of 0, +5 and +10 dBm on top of a -45 dBm tone at 79 GHz, one after the other, in each gain mode. survival_dbm is the greatest level at which every device holds its rating, and overload_recovery_ns the time from the end of each burst until the 79 GHz output is within 1 dB of its settled amplitude and every collector current within 2 % of its final value. The swing is largest at Q4's collector (about 0.3 to 2.7 V at +5 dBm), which stays inside BVCBO, and at the N2 switch of lna_step, whose drain swings below VSS. A peak VCE above BVCEO during the swing of an awake stage whose base is held from a low impedance is common practice, and the datasheet gives its figure.

When the chain is powered down or woken, each base is held by nothing but a mirror that is turning off or off, so the collector-emitter voltage must stay below BVCEO. The DC collector voltage is VCC and cannot exceed it, so vce_edge_max is about the ringing of the 1 nH feed and the collector coils at the edges: the largest VCE of any HBT from the power-down edge on and through the wake-up edge, at every corner on its own supply (1.26 V at fast_cold). The absolute maximum of VCC is therefore BVCEO less that ringing: the supply-edge bench at fast_cold, the corner that rings most, reads 1.39 V of VCE at 1.32 V and 1.42 V at 1.35 V, so the datasheet rates VCC at 1.32 V.

### Budgets of the protection and ratings

| Figure | Limit | Plan at typical | Allowance |
|---|---|---|---|
| High-gain least in-band S21 at tt, against 26.807 dB before LESD | at most 0.3 dB less | 0.086 dB less (26.721 dB): LESD 0.034 dB, the N2 stack the rest | 0.21 dB, of which an overload detector may take 0.2 dB later |
| Noise figure at 79 GHz at tt, against 4.214 dB before LESD | at most 0.3 dB more | 0.004 dB more (4.218 dB): LESD 0.008 dB, and the N2 stack's off capacitance takes 0.004 dB back | 0.30 dB, of which a detector may take 0.05 dB later |
| esd_hbm_vss, esd_hbm_rfin_pair | stress ratio at most 1 | 0.044 at every corner (Q1's reverse VBE at -2 kV) | every corner |
| esd_hbm_vcc | stress ratio at most 1 | 2.5 to 4.6, not met: the supply clamp holds the rails 3.5 to 7.5 V apart | none (doc/failures.md) |
| survival_dbm, each gain mode, fast_cold | at least +5 dBm | +10 dBm in high gain, +5 dBm in low gain (the N2 stack's upper gate reaches 1.653 V at +10 dBm) | the N2 stack's drain-source (1.91 V at +10 dBm in high gain) and gate |
| overload_recovery_ns, each gain mode, fast_cold | at most 50 ns | 41.4 ns in high gain and 41.1 ns in low gain, set by the collector currents after +10 dBm; the output is back within 1 dB in 0.5 ns | 8.6 ns |
| vce_edge_max, every corner | at most 1.4 V | 1.32 V at fast_cold, 1.21 V at tt | 0.08 V |
| CPU of the new benches | at most 20 % of the single channel's sign-off run | survival and recovery at fast_cold alone in CI, other corners in `make stress` | |

### Yield

`make yield` runs 100 fixed-seed mismatch samples at tt, slow_hot and fast_cold of the single channel's least in-band S21, S11, k, rejection, noise figure at 79 GHz and gain step on a light S-parameter bench (one feed, one coil model), and 100 samples of the two channels' gain and phase match at tt. The datasheet records each figure's mean, sigma, worst sample and count beyond its limit. The phase match is out of reach over the mismatch samples (the kit draws each npn13G2 unit's area with a 10 % sigma), so its sigma tells a receiver the calibration range it needs.

## Overload detector and automatic gain step

A close-in reflection (the bumper fascia, a target within a metre) reaches the high-gain input P1dB, which is -30.6 dBm at fast_cold. The receiver chooses the gain step for each frame through gs_req, but it cannot tell that the chain compressed in the frame before. Each channel therefore gets an overload detector at its output, and lna_ctrl can take the low-gain setting for the next frames by itself, as the receive saturation monitors of radar transceivers do.

### Detector

A 74 fF cap_cmim taps RFOUT onto the base of QD, which forms an emitter-coupled pair with the replica QR, the same npn13G2 unit at the same bias without RF. Their collectors meet in a PMOS mirror, so CD falls below CR once QD carries more current than QR. RF of amplitude A on QD's base raises its mean current by I0(A/VT), and QD's base sits k VBE below QR's, so the pair balances where VT ln I0(A/VT) = k VBE. k comes from taps on two dividers between VCCD and the common emitter E, which span QR's own VBE. At the low threshold the detector works in its square-law region (VT ln I0 is about A^2/4VT, a few mV), so the offset must fall with temperature as 1/T. An offset proportional to VBE follows most of that, while a ratio of VT (a PTAT offset) would move the low threshold by 4.6 dB from -40 to 125 C. The tap switches carry only QD's base current, and MSR repeats their drop in QR's base. The high-gain tap TH has a divider of its own with a fifth of the resistance, so that QD's base falls to it quickly when GS falls, before the chain's gain has risen. From the 100 kohm divider it took about 2 ns, and SAT rose for 1.2 ns with a -40 dBm tone at fast_cold. Two tail-less gain stages turn CD against CR into a logic level, and an inverter drives SAT.

```
RFOUT --CC--> detector --+
                          +--> comparator --> inverters --> SAT --> lna_ctrl (sat1, sat2)
replica --> threshold ---+        ^
                 ^                |
                 GS (low gain selects the lower threshold)      PD powers all down, SAT low
```

PD opens the switch that feeds VCCD, and so every branch of the detector. The switch is a thick-oxide sg13_hv_pmos of 200 um by 0.45 um, which drops about 30 mV at slow_hot and leaks 15 nA at ff, 125 C and 1.26 V, where an lv PMOS of the same drop leaked about 0.11 uA. A thick-oxide NMOS under MN9, gated by VCCD, cuts that stage's leakage from VCC while the detector is off. While PD is high, MPO and MP9 hold SAT low. MPO lets go through RPD and CPD about 10 ns after the wake edge, which covers the pair's own start and the supply's ringing while the chain wakes. CR gives QR's base the time constant that CC gives QD's, so a step of the supply moves both bases alike.

The two thresholds follow from the chain's figures at 79 GHz on the detect bench's staircase. In high gain SAT must rise between 6 dB below the input P1dB and the P1dB itself. The output level at the P1dB is +1.5 dBm at tt and +2.2 dBm at fast_cold but only -0.46 dBm at slow_hot, so the trip must lie between -2.8 dBm (fast_cold) and -0.46 dBm (slow_hot) at RFOUT at every corner, and the high tap puts it at about -2.1 dBm on the schematic. In low gain the chain's gain is lower by the step (21.7 dB at tt, 16.5 dB at slow_hot, 25.2 dB at fast_cold), and SAT must rise between 15 dB below the high-gain P1dB and the P1dB. That is -30.7 to -21.9 dBm at RFOUT at every corner, and the low tap puts it at about -25.6 dBm. The extracted cell trips about 0.5 dB above its schematic in both modes.

| Figure, cell alone | tt | slow_cold | slow_hot | fast_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| Trip in high gain, dBm at RFOUT, schematic | -2.13 | -1.88 | -1.92 | -2.13 | -2.38 | |
| Trip in high gain, dBm at RFOUT, extracted | -1.62 | | -1.37 | -1.62 | | -2.7 to -0.5 |
| Trip in low gain, dBm at RFOUT, schematic | -25.67 | -25.86 | -24.90 | -26.32 | -25.85 | |
| Trip in low gain, dBm at RFOUT, extracted | -25.14 | | -24.21 | -25.77 | | -30.7 to -21.9 |
| Current awake, uA | 314 | 250 | 246 | 401 | 379 | at most 1000 |
| Current powered down, nA, schematic | 0.14 | | 4.3 | | 25.8 | |

The trips come from benches/detect_cell.sp, which feeds the cell from a 50 ohm source into a 50 ohm load, so the available power is the power at RFOUT, in 0.25 dB steps held 2 ns each (`signoff run signoff/lna_detect.toml` for the extracted cell, with a configuration of the same bench at the five corners for the schematic). The fast_hot corner (ff, 1.26 V, 125 C) gives the power-down current.

The detector's output settles in about 0.1 ns after a step of RF level. From no RF to a level 3 dB above the trip, SAT rises after 0.36 ns in high gain and 1.6 ns in low gain on the cell at tt. The comparator has no hysteresis, because its own nodes filter the 79 GHz ripple. With a level held at the trip for 20 ns, the ripple is about 9 mV peak to peak at CD and 27 mV at O9, and SAT moves by 11 mV without a second edge.

The detector costs the chain the coupling's load on the output match. Its budget is 0.2 dB of the high-gain least in-band S21 at tt and 0.05 dB of the noise figure, which the protection left free (26.72 dB against the 26.3 dB of highgain_gain_typical, 4.218 dB against 4.6 dB). The first cut took 0.099 dB of S21 and 0.0002 dB of noise figure, and 0.31 dB of the low-gain S21, where QD draws more current. Awake it draws about 0.3 mA.

Each npn13G2 unit's area is drawn with a 10 % sigma in the kit's mismatch model, which gives QD and QR a VBE difference of about 3.7 mV sigma against the 1.2 mV offset of the low threshold. The low threshold therefore does not hold over mismatch (doc/failures.md), and needs an offset cancelled while the chain wakes, or a trim, before it does. The high threshold of the first cell held within 0.24 dB over the same samples.

### Policy

The sequencer keeps one sticky flag for each channel. A flag is armed once ready has risen in a frame in which its channel is awake, is set asynchronously by satk, and is cleared at the wake edge of the next frame, so a pulse of sat shorter than a clock period or one in the last clock cycle of a frame is kept, and the wake-up transients before ready are ignored. Each flag is synchronised to the gated clock by two flops, the second of which is ovlk itself, and the clock gate stays open for three edges after the frame end, so that the last frame's flag is registered before the clock stops. ovl1 and ovl2 show each channel's flag of the last frame, from the second edge after its end until the second edge after the end of the next. en must stay low for at least four clocks between frames, or the next frame wakes before the decision has taken the ended frame's flags.

One decision drives both channels, so that they never run in different modes and their gain and phase match holds. At the end of each frame in which a channel was awake, overload is the OR of the awake channels' flags. Overload sets a hold state and clears a count of quiet low-gain frames. A quiet frame in low gain counts one, and after HOLD_FRAMES (4) of them in a row the hold clears. A quiet frame in high gain clears it too. A frame with no channel awake changes nothing. auto_gs is registered at the wake edge, as gs_req is, and each awake channel wakes with gs = gs_req or (auto_gs and hold). With auto_gs low, gs_req rules as before.

In low gain the detector compares against the lower threshold, so the flag of a low-gain frame says that the same echo would compress a high-gain frame. A steady close-in echo keeps the chain in low gain and compresses exactly one high-gain frame, the first.

| Port | Block | Direction | Description |
|---|---|---|---|
| SAT (SAT1, SAT2) | rostra_lna (rostra_lna_rx2) | out | Detector output, 1.2 V CMOS, high while the output level is above the threshold that GS selects, low while PD is high |
| sat1, sat2 | lna_ctrl | in | Asynchronous |
| auto_gs | lna_ctrl | in | Synchronous to clk, taken at the wake edge |
| ovl1, ovl2 | lna_ctrl | out | Each channel's flag of the last frame |

### Benches and rows of the detector

The trip is measured on the whole chain with the detector, on one run of the bench detect at each corner (trapezoidal integration with KLU, which runs this chain about twice as fast as gear). A staircase of 19 levels at 79 GHz in steps of 1 dB, each held for 2 ns, is placed from the chain's own small-signal gain at 79 GHz, taken by an .ac analysis at the start of the run, so that it reaches from 11 dB below to 7 dB above the input P1dB that an output P1dB of +1 dBm would give (the output P1dB is 0 to +2.5 dBm over the corners). The post measures the input P1dB on that staircase and fails unless it reaches from 9 dB below the P1dB to 3 dB above. A second staircase then crosses the 1 dB step on which SAT rose in steps of 0.25 dB, each held for 1 ns, from 0.5 dB below it, and the trip is the middle of the quarter-dB step on which SAT rose there. detect_trip_db is the trip less the P1dB, between -6 and 0 dB. In low gain the staircase is placed about the level at which the chain's low-gain gain puts -25.5 dBm at RFOUT, from 9 dB below to 9 dB above, and detect_trip_low_db is its trip less the high-gain P1dB of the same run, between -15 and 0 dB. A fifth transient starts from no input and steps to 2 dB above the 1 dB step on which SAT rose, which is between 2 and 3 dB above the trip, and detect_response_ns is the time from the start of that level until SAT rises, at most 20 ns. All three rows run in CI at every corner. The P1dB of the staircase is read over the second half of each 2 ns level, so the chain's bias has less time to settle than on the P1dB bench, which holds each level for 8 ns. At fast_cold it reads -29.6 dBm against the P1dB bench's -29.2 dBm.

detect_quiet wakes the chain at fast_cold, the corner with the most gain, from kit buffers on PD and FC, and holds it for 120 ns (the sequencer's ready after ten clocks and two clocks armed) three times: with a -40 dBm tone in high gain, and with no input in each mode. It is 1 if SAT reaches half the supply in any of them. auto_function runs the whole circuit with lna_ctrl in d_cosim at fast_cold: frame 1 wakes in high gain with a 79 GHz tone 6 dB above the trip, and frame 2 must wake in low gain by itself, with its tone gain at least 0 dB and within 1 dB of the low-gain small-signal gain, which a -45 dBm tone gives at the end of the same frame. The echo is gated with the frames, as a radar echo lasts only while the transmitter chirps, so the run of 310 ns carries 65 ns of tone. `make detect` runs both at tt and slow_hot as well. The detector cell has a configuration of its own (signoff/lna_detect.toml, kind analog) whose rows hold the extracted cell's trip levels, from a 50 ohm source at 79 GHz, in both modes.

| Figure | Limit | Plan at typical | Allowance |
|---|---|---|---|
| High-gain least in-band S21 at tt | at most 0.2 dB less than 26.72 dB | coupling of a few fF on RFOUT | |
| Noise figure at 79 GHz at tt | at most 0.05 dB more than 4.218 dB | | |
| Trip in high gain, against the input P1dB | -6 to 0 dB | about -3.5 dB | 2.5 dB each way |
| Trip in low gain, against the high-gain input P1dB | -15 to 0 dB | about -7 dB | 2.3 dB to the corners' window |
| Response, 3 dB above the trip | at most 20 ns | a few ns | |
| Current, awake and powered down | at most 1 mA and inside the 5 uA row | a few hundred uA, under 0.3 uA | |
| CPU of the new benches | at most 20 % of the single channel's sign-off run | the staircases at every corner, quiet and auto_function at fast_cold | |

The detector is drawn as a leaf cell, lna_detect, by layout/lna_detect.py, and every chain row is met with it extracted.

## Bias and wake-up

QM is M = 2 units, diode-connected through a base resistor RBM. The DC path from QM's collector (the master node, the IREF pin) to each stage's bases is RBk, then the coil LBk, then the stabilising rppd. RBk is trimmed so that RBk plus that stage's stabilising rppd is the same 600 ohm for every stage, and 2 RBM = 4 x 600 ohm. RB2 is the kit's shortest legal rppd (0.5 um), which puts stage 2 at 611 ohm. Every unit then sees the same base drop as QM, so the mirror ratio holds as beta moves. IREF also feeds every base, and (sum of N)/(M beta) = 16 / (2 x 240) = 3.3 % at slow_hot. PD pulls the master node to VSS through an NMOS (10 um / 0.13 um), which sinks IREF with the node at 0.22 V at slow_cold and 0.35 V at slow_hot, low enough to keep every unit off. FC closes a PMOS switch across each RBk through an inverter.

Wake-up is judged per collector current. wake_ns is the last time that any collector current is outside 2 % of its final value, counted from the enable edge. Each final value is the chain's own DC operating point awake (PD and FC low) in the same run and mismatch sample. d_cosim holds the sequencer's outputs at 0 through the operating point, so the operating point of the wake-up deck is the chain awake, and reset powers it down at the first clock edge, 5 ns into the transient. en rises at 65.5 ns, when every current is below 2 % of its final value (the post checks this). The run lasts at least 200 ns after the enable edge, and fails if the last sample is outside the band. Three effects set the figure. The master node is charged by IREF alone. CB1 to CB4 are 1.95 pF each and CM is 3.8 pF, so (sum of CBk + CM) x VBE / IREF is about 5 ns, and the master node is within 2 % of its final value about 13.4 ns after the enable edge, 4 ns after the first clock edge. While FC is closed the base drop across RBk is missing, so each current sits a few % high, and when FC opens a step of about 6 mV settles with tau = RBk CBk of at most 0.9 ns. FC is therefore held for one clock period (FC_CYCLES = 1), and wake_ns is about 20 ns: the latency to the first clock edge (up to 10 ns), the FC window of 10 ns and a short tail. Without FC (FC_CYCLES = 0) the figure is 27 ns at tt. With the routed sequencer on VCC, each clock edge rings the supply through its feed and moves every awake collector current outside the 2 % band for a moment, all through the frame. The wake-up figure judges the settling of the bias between clock edges, and these benches, whose sequencer draws no current from VCC, do not show that ripple.

## Budgets

| Figure | Limit | Plan at typical | Allowance at the worst corner |
|---|---|---|---|
| DC power, typical | 32 mW | about 25 mW: stages about 19 mA from 1.2 V, IREF 2.4 mA at about 0.87 V, control under 0.1 mA | 7 mW |
| S21, least over 76 to 81 GHz | at least 15 dB | about 27 dB, after the degeneration of stages 2 and 3 | 9 dB for slow_hot, 1 dB for mismatch, 1 dB for extraction |
| Noise figure, 79 GHz | at most 8 dB | about 4.5 dB | 3.5 dB |
| S11, 76 to 81 GHz | at most -6 dB | at most -11 dB | 5 dB |
| Rejection, 79 less 55 GHz | at least 8 dB | at least 20 dB | 12 dB |
| Filter suppression at 55 GHz (project row) | at least 8 dB | about 15 dB | 7 dB |
| Filter in-band loss (project row) | at most 2 dB | about -1.1 dB (the branch raises the gain a little) | 3 dB |
| Rollett k, 1 to 150 GHz | above 1 | at least 10 for the chain, and above 1 for each stage's own two-port | fast_cold with the ladder coil |
| Wake-up | at most 100 ns | about 31 ns with the gain step's DC-block caps, 34 ns at fast_cold | 66 ns |
| Power-down current, 125 C, 1.26 V | at most 5 uA | 0.75 uA, nearly all of it the leakage of the routed logic, the clock gate's input held | ff at 125 C and 1.26 V, 3.52 uA |
| Input P1dB, 79 GHz (stretch) | at least -25 dBm | -25.2 dBm, set by the output stage at 27 dB of gain, not met | none |
| Model S21 at 79 GHz | within 1.5 dB | within 0.5 dB, with the model's sections and the chain each on a 1 nH feed | 1 dB |

The resonator's discrimination is |Z2(79 GHz)| / |Z2(55 GHz)| with Z2 = RS + RL + j w LF + RP / (1 + j w CF RP), where RL is the coil's own loss. The branch is placed at the node N4 between CS3 and a second series cap CR, where it carries no DC (a branch hung directly on a base-side node would draw the stage's bias through RP). How much a shunt branch suppresses at N4 depends on the impedance Zn that the rest of the chain presents there, through Z2 / (Z2 + Zn). In the first chain CS3, in series with LC3 and its plate inductance, was series-resonant between 55 and 60 GHz, so N4 sat at about 2 ohm at 55 GHz and the branch did nothing: the rejection came from that plain L-C notch in stage 3's collector network. Stage 3's output network is therefore tuned so that N4 presents an impedance at 55 GHz that is large against |Z2(55 GHz)| and small against |Z2(79 GHz)|, the branch resonates near 55 GHz with a low RS (rsil), and LF is large enough that the branch is well inductive in the band. The sp bench builds a reference chain from the same sections with the branch left out and prints filter_suppression_db (S21 at 55 GHz without the branch less with it) and filter_inband_loss_db (least in-band S21 without the branch less with it). The project holds them to at least 8 dB and at most 2 dB at every corner, with the worse coil and supply feed. The reference paper on the E-band LNA (section 2.3 and its four-stage results) reports 7.7 to 9.0 dB of suppression for 1.4 to 2.4 dB of in-band loss. CS3 with LC3 now resonates near 20 GHz, so N4 presented about 82 ohm at 55 GHz without the branch before stage 3 had its emitter coil (a current injected at N4 in a plain ngspice deck of the chain at tt, outside the project). The branch is RS of 4.5 ohm (rsil), LF of 194 pH with 11.2 pH of CF's plate inductance, CF of 45 fF (cap_cmim, 5.45 um) and RP of 1.69 kohm (rppd), with abs(Z2) of 15.2 ohm at 55 GHz, 58.8 ohm at 79 GHz and its least, 13.6 ohm, at fr2 = 52.3 GHz. The RS sweep (`make rs-sweep`) shows rejection falling from 30.1 dB at 3.1 ohm to 8.8 dB at 448 ohm.

The output coil LO is grounded through a cap_cmim (about 1 pF) with a 50 ohm rppd across. Without it both ports of the chain are almost lossless reflections at a few GHz, and |Delta| of the chain reaches 0.998 at 1 GHz with the ladder coil.

The CPU budget is 30 minutes for the whole of CI on 8 cores. The S-parameter bench runs ten sweeps of 150 points (the chain and each stage's own two-port, with each coil) in about 10 s, the noise run a few seconds, the wake-up transient about 10 s, the power-down transient about 5 s, the function transient 2 to 4 minutes (120 ns with a 5 ps maximum step, which the error control cuts to about 0.2 ps once the tone is on), and the P1dB sweep 8 points of 8 ns with trapezoidal integration at a 0.25 ps maximum step, where halving the step moves the P1dB by under 0.05 dB. Every transient sets its maximum step explicitly and uses gear integration.

## Benches and measurement

| Bench | Kind | Figures |
|---|---|---|
| sp | deck, ngspice's .sp from 1 to 150 GHz, 50 ohm portnum ports, the chain at three supply feeds, the reference chain without the resonator branch, and each stage cut at its interstage nodes, each coil variant to a Touchstone file, in both gain modes, and the chain over a common ground inductance, read by the post script with scikit-rf | s21_min_db, s11_max_db, rejection_db, k_min, delta_max (each the worst over coils and supply feeds), filter_suppression_db, filter_inband_loss_db, stageK_k_min, stageK_delta_max, the same with the prefix lowgain_, gain_step_db and ground_tolerance_ph |
| noise | deck, .noise at 79 GHz with each coil in both modes, noiseless source and load | nf_db and lowgain_nf_db (the worse coil) |
| wakeup | deck, transient with lna_ctrl in d_cosim, whose operating point is the chain awake; also run over 10 mismatch samples at tt | wake_ns, power_mw, ic1_ma to ic4_ma, charge_ns |
| powerdown | deck, transient with IREF off, the routed lna_ctrl at transistor level holding PD high with the clock running and en low | idd_ua, pd_min_v, fc_max_v |
| function | deck, transient: en rises, the logic wakes the chain, a -40 dBm 79 GHz tone is gated on at 110 ns | gain_db, spur_dbc |
| p1db | deck, transient power sweep at 79 GHz, 8 points | ip1db_dbm |
| wakeup_lowgain, function_lowgain, powerdown_lowgain, p1db_lowgain | the same decks with gs_req (or GS) high; the wake-up also carries a 79 GHz tone from 64 to 176 ns and the P1dB runs 5 levels up to 0 dBm | wake_ns (currents and tone), gain_db, idd_ua, ip1db_dbm |
| gs_switch | deck, the awake chain with a 79 GHz tone, GS from a kit buffer rising at 3 ns and falling at 7 ns; no row | gs_on_ns, gs_off_ns, gs_switch_ns |
| step (lna_step alone) | deck, each drain of the drawn cell driven at 79 GHz with GS high and low | ron_d2_ohm to ron_d4_ohm, coff_d2_ff to coff_d4_ff |
| mirror (lna_core alone) | deck, transient of the drawn core with each base fed through its stabilising rppd | mirror_error_pct |
| filter (lna_filter alone) | deck, the drawn branch with its coil through a 50 ohm port, and the cell's own RS, RP, CF and terminal capacitance measured at its ports | branch_error_pct against the closed form |
| model | command, one deck of its own: each section's two-port both ways and its .noise at six source impedances (the output section with the overload detector on its far end, as on RFOUT), the filter's elements and the whole chain at the same corner, in both modes, cascaded in scikit-rf with the closed-form resonator | s21_error_db, lowgain_s21_error_db, model_rejection_db |
| ctrl | command, Icarus, no corners | failures, unknown_outputs |
| flow | command, stock OpenROAD flow, no corners | setup_slack_ns, hold_slack_ns, route_violations |

Each stage's own two-port is cut at the interstage nodes N1 to N5 (N4 and N4B around the resonator section), the same cuts the model uses, and is held to k above 1 and |Delta| below 1 from 1 to 150 GHz. Both ports reach the cut through 1 nF, because a port source is also 50 ohm to ground at DC and would drain the stage's bias through its shunt coil. The function bench prints the largest output tone away from 79 GHz, so that an oscillation is seen. sp runs both coil variants and prints the worse.

## Layout

lna_core, lna_filter and lna_step are drawn by short scripts (layout/lna_core.py, layout/lna_filter.py and layout/lna_step.py, with layout/kit.py) from the kit's fixed npn13G2 cell and its PCells, with the wires drawn by hand. In lna_core the HBTs stand in two rows of nine units at the fixed cell's pitch. Row A holds Q1, one unit of QM and Q2, and row B holds Q3, the other unit of QM and Q4, so every stage has a mirror unit beside it in the same orientation. The bias resistors and switches sit between the rows, and the bypass plates above and below. Each cell has its own configuration of kind analog (DRC, LVS, extraction and one row on the cell alone), and the chain's configuration simulates every drawn cell from its extracted netlist (capacitance only), without the estimated wire loads that stood for the core's wiring. The coils, the section caps and the decoupling stay schematic.

The overload detector lna_detect (layout/lna_detect.py) is drawn the same way. QD and QR stand side by side at the fixed cell's pitch in the same orientation, with the emitter bar between them, CE centred below and RBD and RBR mirrored beside them. RF reaches the cell on CC's top plate (TopMetal1), at the end of the cell away from SAT, and CC's bottom plate comes down to QD's base through a stack beside RBD. The MOS devices stand in one row above a channel of Metal3 tracks, one a net, and reach it on Metal2, while the transistor pair and the resistors reach it from below on Metal4. The bent rppd resistors have legs drawn so that both LVS and the kit's model are within 0.6 % of the schematic's length. The cell is checked on its own by `signoff run signoff/lna_detect.toml` (DRC, LVS, extraction and the awake supply current).

## Steps

1. The whole chain at typical, every bench, the measurement code with tests, the configuration with the typical function row met, and one run of sp and noise at slow_hot outside CI.
2. Every row at every corner and in mismatch, the supply decoupling and the resonator retune, the crossing runs, then the layout of lna_core and lna_filter, DRC and LVS clean, and the benches rerun on the extracted netlists.
3. The model, lna_ctrl's self-checking bench and OpenROAD flow, and the datasheet.
4. The gain step: the switches on the sp bench, gs_req through the sequencer with its testbench and flow, the cell lna_step drawn, the low-gain rows at every corner, the model in both modes, and the ground tolerance.
5. The second receive channel: the two-channel top level and its benches, lna_ctrl with per-channel outputs through the flow again, lna_core2 drawn, the two-channel configuration at every corner and in mismatch, and xschem symbols of both IPs.
6. Protection and ratings: LESD at RFIN against the kit's diode pair on the sp bench, the input match retuned, the HBM benches with the kit's supply clamp, the strong-drive, recovery and supply-edge benches, the device stress measurement, the absolute maximum ratings, and the yield run.
7. Overload detector and automatic gain step: lna_detect on the sp, noise and cell benches, the sticky flags and the policy in lna_ctrl with its testbench and flow, the staircase, quiet and whole-circuit benches, and lna_detect drawn.

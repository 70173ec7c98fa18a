# Design failures

Each entry is a failure met while the chain was brought up, with its cause and the fix that stands in the sources.

## Stage 4 starved of bias by the resonator

The first netlist hung the resonator branch on the base-side node of the fourth stage. That node is DC-connected to the feed node F4 through LB4, so RP (1 kohm) drew the stage's feed current to VSS and F4 sat at 0.61 V instead of about 0.87 V. The fourth stage carried almost no current and the chain had 13 dB of gain.

The branch now hangs between the third stage's coupling cap and a second series cap (CR in lna_resonator), where it carries no DC. Above 55 GHz the branch is inductive, so the section is a high-pass T.

## |Delta| of the chain at 0.998 near 1 GHz

Below the band both ports of the chain are almost lossless reflections, the input through its DC block and the output through its shunt coil to ground. With the ladder coil, whose loss falls with frequency, |S11 S22| came to 0.998 at 1 GHz, which passes the limit by a hair and would not survive corners.

The output coil LO now returns to VSS through a cap_cmim of about 1 pF with a 50 ohm rppd across it, so S22 is resistive below a few GHz. |Delta| is now at most 0.87 with either coil.

## Transient stalled at the first pd edge

The function bench stopped with "timestep too small" on vcc#branch at the clock edge where pd falls. The fixed-loss coil had collapsed its rung to a 1 fH inductor across 1 ohm, a 1 fs time constant at every coil.

The fixed variant now keeps the rung's real inductor and shorts it with 1 mohm, and the transients use gear integration. With trapezoidal integration the function bench still stops at that edge, so gear stays.

## Clock gate pins swapped in the power-down bench

The first power-down deck instantiated sg13g2_lgcp_1 in the wrong port order, with the clock on GATE, and read 1.9 uA. The kit cell's order is GCLK CLK GATE VDD VSS. With the clock on CLK and GATE low the bench reads 1.30 uA at 125 C and 1.26 V.

## Wake-up twin judged as drifting

The post script checks that each final current from the awake twin chain is constant over the run. At fast_cold it moved by 1.0e-6 of its value with the solver's steps, which failed a check set at 1e-6. The check is now 1e-4, still fifty times inside the 2 % band.  The twin and this check have since been dropped, and each final value is now the chain's own awake operating point.

## Chain unstable once the caps' plate inductance was counted

The first chain was tuned with the kit's cap_cmim, which has no inductance. With the series inductance of cap_rfcmim's plates and feeds added to every cap (about 25 pH on a 36 um bypass plate), the rejection fell from 18.4 to -7.4 dB and the chain's Rollett k from 12.8 to 0.45 with the ladder coil. Each 2 pF bypass cap was self-resonant near 25 GHz, so it no longer grounded its shunt coil in the band.

Every cap in the top level now carries its plate inductance and feed resistance as explicit parasitics (lna_mim), each bypass cap in lna_core is eight 12.7 um plates in parallel, and the chain was tuned again. With the core's plate inductance added as well (`make rfcmim-run`), the chain keeps 32.7 dB of gain, 28.4 dB of rejection and k of 14.6 with the ladder coil.

## Output port at 0 dB and k below 1 at fast_cold

The first retune with the plate inductance was judged at tt alone. At fast_cold the chain's S22 rose to 0 dB near 72 GHz with the ladder coil and its Rollett k fell to -0.23, which the stability row caught. The output stage was left almost unloaded by a lossless output match.

The chain is now tuned against S22 in the band and against k at fast_cold as well as at tt.

## Function transient stalled again at the pd edge

After the plate inductance was added, the function bench again stopped with "timestep too small" at the pd edge, also with the inductance removed. The only damping in series with each top-level cap was cap_cmim's own 55 mohm. With the 0.5 ohm feed resistance of the kit's cap_rfcmim model in lna_mim, the run passes the edge.

## Stage 3's own two-port flattered by the resonator

The S-parameter bench first cut stage 3 at the node it shares with the resonator section, so stage 3's own two-port carried the resonator branch and CR, loaded by 50 ohm, at its output. That lossy load raised its Rollett k to 3.8 at fast_cold. The bench now opens a link between stage 3's coupling cap and the resonator section, and stage 3 alone reads k of 1.59 there.

## Chain unstable on a real supply feed

The four collector coils returned straight to VCC, and nothing grounded VCC at RF on chip, so the chain was stable only on an ideal supply. With VCC fed through 100 pH and 0.3 ohm the fixed-coil chain read Rollett k of -3.58, |Delta| of 4.3 and a rejection of -12.7 dB at tt, and with 1 nH k was -3.65. The stages coupled to each other through the shared feed near 53 GHz.

Each collector coil now returns to its stage's own node D, which is grounded by eight 12.7 um lna_mim plates (series-resonant near 85 GHz) and fed from VCC through 10 ohm of rsil. The resistor damps the resonance of the feed with the decoupling and breaks the common path, and drops about 48 mV at 4.8 mA. The S-parameter bench runs every two-port on feeds of 0, 100 pH and 1 nH, and k of the chain now moves by less than 0.1 across them.

## Resonator branch left idle by a notch in stage 3

With the branch opened the chain had more in-band gain and more rejection than with it (33.05 against 32.49 dB, and 32.42 against 31.90 dB), and the 55 GHz gain hardly moved with RS. Stage 3's coupling cap CS3, with LC3 and its plate inductance, was series-resonant between 55 and 60 GHz, so N4 sat at about 2 ohm there. This plain L-C notch carried the rejection, and the branch, at tens of ohm, could not pull N4 any lower.

LC3 and CS3 now put that resonance near 20 GHz, so that N4 is a high impedance at 55 GHz and a few tens of ohm in the band. The branch (RS 4.5 ohm of rsil, LF 194 pH, CF 5.45 um with RP 1.69 kohm) has its least |Z2| near 52 GHz and is inductive in the band. The bench compares the chain with the same chain built without the branch. The branch now takes 14.7 dB or more off the 55 GHz gain at every corner and leaves the least in-band gain 0.2 to 0.5 dB higher than without it.

## Stage |Delta| near 1 below the band

With the ladder coil, whose loss falls with frequency, both ports of stages 1 and 4 reflected almost fully between 5 and 20 GHz. The input sees the shunt coil in series with the bias bypass, the output an open coupling cap. Stage 4's own |Delta| reached 0.992 at slow_hot near 11 GHz and stage 1's 0.981.

The shunt coil of stages 1 and 4 now returns to its feed node through about 1.25 ohm of rsil (w = 10 um, l = 0.5 um). The stages' own |Delta| is now at most 0.953 at every corner. The rsil carries only base current, so the bias is unchanged, and the noise figure at slow_hot rose from 6.20 to 6.39 dB.

## Reference chain without a DC path at N4

The first S-parameter bench built the chain without the branch as sections alone. N4 then lies between two series caps with no DC path, and the operating point failed with a singular matrix and stepped through gmin for every sweep. The bench holds that node to ground through 1 Gohm.

## Awake operating point lost to the co-simulation

The first try at taking the wake-up's final currents from the chain itself ran an operating point with PD and FC held low by the bench, then `reset` and the transient. Icarus refused the second start ("This VVP simulation has already run and can not be reused"), so the transient ran with the logic's ports unconnected and the chain never woke. An `op` without `reset` failed the same way.

The co-simulation wrapper now exports pd, fc and ready as they are. d_cosim holds every output at 0 through the transient's own operating point, so that point is the chain awake with fast-charge off, and reset powers the chain down at the first clock edge, 5 ns in. en rises 60 ns after that, and the post checks that every current is below 2 % of its final value at the enable edge.

## Wake-up transient stalled on the supply feed

With the 1 nH supply feed in the wake-up bench and the collector coils still on the shared VCC, the run at fast_cold ground on for more than 12 minutes of CPU time without finishing. The chain oscillated on its feed, as the S-parameter bench had shown with k below 0. With each stage on its own decoupled node the run takes a few seconds at every corner.

## Filter layout off the drawing grid

After CF shrank to 5.45 um, the ground via stacks and substrate ties, spaced at a third of the bottom plate's width, fell between the 5 nm grid points, and DRC reported them. Their positions are now rounded to 10 nm.

## Drawn branch against its closed form

The retuned branch is some 55 ohm of reactance at 79 GHz, so every fF on TOP or LA moves its |Z| there by about 3 %. The drawn cell read 10.2 to 11.6 % against the closed form of its own measured elements, with TOP and LA on TopMetal1 via stacks. Labelling both on RS's own Metal1 heads brought it to 6.2 to 7.2 %, but the rsil's own modelled capacitance already gives 2.9 % on the schematic, so the cell's row of at most 2 % stays pending. At 55 GHz, where the branch does its work, the error is under 2 %.

The fix was in the closed form, not the cell. The cell's own capacitance to ground at TOP and at LA, about 1.05 fF each (Magic's wiring plus the rsil model's head capacitance), is now measured at 1 GHz in the same bench and taken as two shunt elements on either side of RS. The error fell to 0.67 to 0.71 % at tt, slow_hot and fast_cold, against the same 2 % limit (`signoff sim signoff/lna_filter.toml filter --corner NAME`). The chain model uses the same closed form.

## Planted supply fault no longer caught

The first planted fault for the decoupling returned every collector coil straight to VCC. It failed the stability row with k of 0.989 at tt, a hair under the limit. Once stage 2 took 80 pH of emitter degeneration for the input P1dB, the same fault left k at 1.93 or more at every corner, because each stage's RD and decoupling plates still hang on VCC and damp it as a snubber. The fault now returns the decoupling plates to VCC instead of VSS, which leaves each node D without an RF ground and gives k of -0.97 at tt.

## Stage two-ports measured unbiased

The sp bench switched its two ports onto each stage's own nodes. An ngspice port source is also 50 ohm to ground at DC, and a stage's input node carries its bias through the shunt coil, so every cut stage was measured with its bias drained. Its S21 at 79 GHz read -12 to -17 dB, and the per-stage k and |Delta| rows judged stages that were switched off. Both ports now reach the two-port through 1 nF. With the stages biased, stage 3 (5 pH of emitter wiring only) had a k of 0.84 at tt and 0.67 at fast_cold, between 57 and 79 GHz. Stage 3 now has an 18 pH emitter coil (k 1.13 at fast_cold), and stage 2's degeneration went from 80 to 50 pH to give back most of the gain at slow_hot (`signoff sim signoff/rostra_lna.toml sp --corner NAME`).

## Power grid larger than the logic's core

The stock power grid of ihp-sg13g2 stopped with PDN-0185 on a core of 51 to 53 um, because its TopMetal straps need about 54 um. The flow configuration now sets the die (95 um) and the core (60 um) itself.

## Stale stages of the flow

The stock flow does not rerun a stage when its configuration changes, so a floorplan from an earlier setting was reused. `make flow` now starts from an empty work folder whenever the RTL or a file in flow/lna_ctrl changes.

## Logic fault read as a broken bench

The ctrl bench ran `ctrl-tb`, which exits non-zero on a failed check. A bench that exits non-zero gives no figure, so a planted logic fault read as a broken bench, not as a failing row. The bench now runs `ctrl-bench`, which fails only when the testbench does not finish, and the rows judge its counts.

## Multi-port S-parameter runs in the model

A first cut of the model put every section on its own ports in one `.sp` analysis. ngspice took 0.6 s for 8 ports, 30 s for 10 and over 11 minutes for 14. Each section is now driven from either end in two AC runs through 50 ohm, and its S-parameters are read from the port voltages.

## Noise fit that did not close

With a 1 F DC block or a zero-ohm resistor in the noise source, ngspice's AC solution was off by about 0.1 %, and the noise-parameter fit missed by 0.4 % of F - 1. Every source now has a 1 nF block and at least 1 pH, both taken exactly into the source impedance, and the fit closes to 1e-9. After `noise`, the current plot is the integrated one, so the deck returns to the spectrum with `setplot previous`.

## Substrate taps under the gain-step bleed resistors

The first drawing of lna_step failed DRC with seven rules (pSD.b, EXTB.c, Cnt.j, CntB.b2, CntB.c, CntB.j and Rppd.c), all at the lower heads of the two bleed resistors. Those heads reach into the VSS rail, and the rail's evenly spaced ptap1 cells landed on them, so tap diffusion lay under the resistor's poly head and the taps' pSD ran into its EXTBlock. The rppd PCell's EXTBlock reaches 0.2 um beside the body and 0.18 um past each head, and EXTB.c wants 0.31 um from it to any pSD. The layout script now leaves out every rail tap that comes within about 0.6 um of a bleed resistor's body.

## Gain step across a collector coil

The first gain step closed a PMOS across one stage's collector coil, from Ck to its decoupled node Dk, which needs no DC block. The collector already sees the low impedance of the next stage's input through its coupling cap, so the step was only 2.6 to 7.4 dB for 20 to 60 um of PMOS at tt, and the open switch's capacitance cost up to 2.3 dB of high gain. The step is now made by shunts to VSS at the interstage nodes N2, N3 and N4.

## Low-gain noise figure with the step at N2

With the step at N2 and N3 alone, a step of 16 dB at slow_hot brought the low-gain noise figure to about 15.5 dB, because only stage 1 is in front of N2. The N2 switch was cut to 8 um and most of the step moved to N3 and N4, which gave 13.4 dB at slow_hot.

## Low-gain rejection with a large switch at N4

With 24 um at N4 the low-gain rejection was 7.85 dB at slow_cold with the ladder coil, below the 8 dB row. A shunt at N4 lowers the node's impedance at 55 GHz as well, and the resonator branch suppresses only against a high node impedance there. Moving that switch to N4B kept the rejection but gave too little step. N4's switch is now 12 um and N3's 32 um, which gives 9.4 dB at slow_cold and a step of 16.1 dB at slow_hot.

## Tone current in the low-gain wake-up

The first low-gain wake-up read 110.5 ns at tt: the 79 GHz tone's own current in the collector coils, about 2 % of the bias in stage 4, kept the currents out of their 2 % band until the tone stopped. Each current is now averaged over one tone period before it is judged, and the run gives 19.7 ns. Where the tone stops, the average still holds part of a period for one period, at most the tone's share over pi, so the tone is stopped at a whole number of periods.

## The stock flow under a parallel make

When `make test` first ran the Python tests beside the sign-off runs with `-j 2`, the job slots reached the stock flow's own make, which then ran its stages side by side and stopped with "No rule to make target 2_1_floorplan.sdc". The flow now runs with `-j1` whatever the make above it does.

## Two-channel guard strip against channel 1

The first lna_core2 put the guard strip between the cores against channel 1's bounding box and 4 um from channel 2, because the strip's upper edge was taken for its lower one. The strip was ptap1 and Metal1 alone, so DRC passed, and the error showed only when the strip got its upper metals and failed M5.b, M5.f and TM1.b 0.08 um from CM's plates. The strip now lies GAP below channel 1 and GAP above channel 2.

## Two-channel surroundings unequal on the upper metals

With a guard of ptap1 and Metal1 alone, the extracted lna_core2 coupled channel 2's F1 and F2 to channel 1's IREF by 0.46 fF each, across the strip between the cores, and channel 1's F1 and F2 had that capacitance to VSS instead. The strips above, between and below the cores now carry Metal2 to TopMetal1 tied to their Metal1, and every net of channel 2 extracts with the same capacitance as its twin in channel 1.

## Empty subcircuits from the first symbols

The first xschem symbols had type=subcircuit alone. xschem found no schematic beside them and wrote an empty `.subckt rostra_lna` and `.subckt rostra_lna_rx2` into the netlist after the instance lines. ngspice keeps the first definition of a name and ignores later ones with a warning, so the empty body would have replaced the real chain in any deck that read it first. The symbols now set spice_primitive=true, which makes xschem write the instance lines alone, and tests/test_symbols.py fails on any `.subckt` in the netlist.

## Routed pin check tripped by a wrapped header

With the second channel's ports, `make flow` stopped after a clean flow and reported that 6_final.cdl did not start with the expected `.SUBCKT` line, although the pins were in the expected order. write_cdl had wrapped the longer header onto a `+` continuation line, and the check compared the first line alone. The check now joins the header with its continuation lines before it compares them.

## Co-simulated wake-up run from too shallow a folder

`signoff sim` of the wake-up bench with `--out build/sim_wakeup` gave no figure, and ngspice reported that it could not open build/rtl/lna_ctrl.vvp. The run folder was five levels below the root, and the deck's path to the compiled logic climbs six. The bench was run again from build/sims/sim_wakeup, and rtl/README.md now says where a folder of your own must be placed.

## Channel 2's VCC left open in the two-channel run

lna_core2 keeps each core's VCC bus as its own piece, which its own configuration lists as joined by the level above. The first two-channel configuration listed the cell without `joined`, and the extracted netlist then gave channel 2's VCC piece a net of its own (vcc_) that nothing fed. Channel 2's fast-charge switches and their inverter had no supply, so after each wake its collector currents sat about 2 % high and drifted down over hundreds of nanoseconds, and rx2_wakeup read 187 ns at tt against 31 ns for channel 1. The two-channel configuration now lists `joined = ["VCC"]` for lna_core2 as well, and the run gives 31.0 ns.

## Phase match of the two channels

The row rx2_phase_match asks for at most 5 degrees between the two channels' S21 phases at 79 GHz in every one of 10 mismatch samples at tt. The channels match to 0.01 degrees with nominal devices, but the mismatch samples spread by several degrees, and the row stays open. The kit's mismatch model draws each npn13G2 unit's area with a sigma of 10 % (agauss(1, 0.1, 1) in its HBT mismatch library), and the area scales the unit's junction capacitances and resistances as well as its current. Each stage has four units, so its area moves with a sigma of 5 %. A 5 % larger area in one stage of channel 2 moves the phase difference by 2.9, 1.9, 4.0 and 3.9 degrees for stages 1 to 4, and the same change in the master mirror by -1.6 degrees (decks outside the project, schematic, tt). Each channel's phase then moves with a sigma of about 6 degrees, and the difference of two channels with about 9.

Three attempts were run outside the project on the two-channel schematic at tt, each over the same 10 seeds with the kit's mismatch libraries:

| Attempt | Worst of 10 | RMS | Worst gain match |
|---|---|---|---|
| Each channel with its own reference and master mirror, as built | 12.8 deg | 8.1 deg | 0.33 dB |
| One master mirror shared by both channels (both IREF nodes joined, 4.8 mA) | 14.7 deg | 8.9 deg | 0.36 dB |
| Each unit's current held against its own area (IS scaled by one over the area, the limit of a degenerated or replica bias) | 15.4 deg | 9.5 deg | 0.65 dB |

The bias does not set the spread. With every unit's current held, the phase moves as much, because the capacitances move with the area. Holding 5 degrees in every sample would need about a quarter of the spread, so sixteen times the units in every stage, and the two channels keep the single channel's stages unchanged. The sign-off run on the extracted core gives 18.9 degrees in its worst sample, with 3 of 10 samples over 5 degrees. The row is listed in signoff/pending with that figure. A receiver that forms beams from both channels must calibrate the phase between them, as it does for its antennas and feed lines.

## HBM against VCC

With VCC grounded and VSS floating, a discharge into RFIN returns through LESD to VSS and must then cross from VSS to VCC. The only path between the rails is the transceiver's supply clamp, stood in by the kit's core supply pad cell sg13g2_IOPadVdd, and the chain's own junctions. At +2 kV the pad cell passes 0.54 A with VSS 3.5 to 3.9 V above VCC, the rest crosses the chain's junctions, and each emitter sits 2.5 to 3.0 V above its base, whose fast-charge switches' well diodes hold it near VCC. At -2 kV the clamp's channel carries all 1.22 A with VCC 6.6 to 7.5 V above VSS, and at tt and slow_hot that transient stalls near 0.6 ns. No network at the pad changes the voltage between the rails, because the whole discharge current flows between them.

Attempts at fast_cold (`signoff sim` of esd_hbm_vcc and of two copies of its deck, in a scratch copy of the project):

| Attempt | +2 kV | -2 kV | Worst |
|---|---|---|---|
| LESD alone, as built | 2.52 (stage 4 reverse VBE 2.52 V) | 4.02 (VCB 6.35 V, MOS 6.63 V) | 4.02 |
| LESD with the kit's diode pair (diodevdd_2kv and diodevss_2kv) at the pad | 0.54 | 4.02 | 4.02 |
| LESD, a kit substrate diode from VSS to VCC (diodevss_2kv across the rails) and a second supply pad cell in parallel | 0.56 | 2.45 (VCB 3.89 V, MOS 4.05 V) | 2.45 |

A diode from VSS to VCC protects the positive polarity, and only a stronger clamp helps the negative one. The diode pair at the pad costs 0.8 dB of gain or more (see Protection and ratings in the README), and a clamp between the rails is the transceiver's, so the row esd_hbm_vcc stays in signoff/pending with its best figure of the built chain, 4.57 at slow_cold.

## Strong drive across the single N2 switch

With one 8 um device at N2, a +10 dBm tone at RFIN in low gain at fast_cold put 1.72 V across the closed switch's gate-source and 1.65 V across its gate-drain, and in high gain the open switch's drain swung from -0.92 to +1.88 V, so its drain junction was forward biased on each negative peak. D2 swings about 3 V peak to peak there, and one device takes all of it. The N2 switch is now a stack of two in lna_step, each gate behind its own 5.2 kohm rppd and the middle node held at VSS by a third bleed, so the swing divides between the two devices (rows survival and lowgain_survival).

## The N2 stack and the gain step

The first stack kept the single switch's 8 um as its upper device and put 32 um under it. By width its on-resistance was a quarter above the single switch's, and the step at slow_hot fell from 16.1 to 15.4 dB. Every row still held, but `make yield` then had 11 of 100 mismatch samples below the 15 dB of the gain step at slow_hot, where it had none. The sp and noise benches on the extracted cell (`signoff sim signoff/rostra_lna.toml sp noise` at every corner) then compared stacks (the first row from the sign-off run of the first stack):

| Upper and lower device | Step at slow_hot | Low-gain NF at slow_hot | Low-gain rejection at slow_cold | High-gain S21 at tt |
|---|---|---|---|---|
| 8 and 32 um, the first stack | 15.37 dB | 12.99 dB | 9.58 dB | 26.75 dB |
| 8 and 64 um | 15.69 dB | 13.27 dB | 9.45 dB | 26.74 dB |
| 10 and 48 um, built | 16.27 dB | 13.79 dB | 9.19 dB | 26.72 dB |
| 12 and 32 um | 16.49 dB | 14.07 dB | 8.97 dB | 26.65 dB |

The stack is now 10 um over 48 um, whose on-resistance at 79 GHz is 70 ohm against the single switch's 76 ohm.

## CPU time of the strong-drive benches

The survival and recovery benches run the awake chain for 219 ns with a 79 GHz tone throughout and three 20 ns bursts at 77 GHz, and in the bursts the step falls to about 0.1 ps. Most of each time point goes to the kit's PSP model of the MOS devices, 47 of them with the extracted switches' fingers (a profile of the first 12 ns with perf: 41 % in the PSP evaluation and about 15 % more in its powers and logarithms). The two runs take about two thirds of the new benches' CPU time, which was to stay within 20 % of the single channel's sign-off run. Attempts, each at fast_cold with `signoff sim signoff/rostra_lna.toml overload overload_lowgain --corner fast_cold` (CPU from the ngspice processes, three to five runs at a time on this 8-core machine):

| Attempt | High gain | Low gain | Peaks against the built benches |
|---|---|---|---|
| Trapezoidal integration with KLU, reltol 1e-4 from the configuration, 1 ps maximum step (built) | 1493 s, 805 thousand time points | 986 s, 586 thousand | |
| reltol 1e-3 in the two decks (first N2 stack) | 642 s, 343 thousand | 514 s, 305 thousand | high gain: Q1's VCB 2.42 to 2.26 V, the N2 stack's gate 1.34 to 1.26 V, stress ratio 0.958 to 0.913; low gain within 1 % |
| reltol 3e-4 in the two decks | 965 s, 508 thousand | 413 thousand time points | high gain: Q1's VCB 2.41 to 2.27 V, stress ratio 0.954 to 0.930; low gain within 0.3 % |

Gear integration at reltol 1e-4 took 1.4 times the time points of the trapezoidal rule over the first 35 ns and agreed with it within 1 % on the peaks of the output and the collector currents. The high-gain run at +10 dBm drives stage 1 hard, and a looser tolerance takes 6 to 7 % off its peak VCB, so the benches keep reltol 1e-4 and the budget is missed (README, Run times). The same load makes a run slower: at ten runs at a time on the 8 cores, the high-gain run did not finish within the default 30 minutes, so both benches may take 90 minutes.

## Gain-step switching time after the N2 stack

With the N2 stack the gs_switch bench (`signoff sim signoff/rostra_lna.toml gs_switch --corner tt`) failed: "tone not settled: it moves 2.5 dB inside its last 1 ns". The tone was settled. The low-gain span was taken up to GS's half crossing on its fall, and the wider stack starts to open while GS is still above half, so the span's last window held the start of the next transition. The span now ends where GS leaves 95 % of its high level (tests/test_settling.py has that case), and the bench holds each state for 8 ns, because the tone now settles 1.9 ns after a rising GS edge, where it took 1.2 ns with the single switch.

## Overload detector: first topologies

An emitter follower as the detector with an lv PMOS comparator had too little static gain, and the comparator's offset of up to 3 mV stood against a low-gain threshold of 1.3 mV, so a 2 ns step read 1 to 2 dB late. The detector is now an emitter-coupled pair (QD with RF, the replica QR without) whose collectors meet in a PMOS mirror. An offset placed above the replica's emitter starved the comparator's tail at slow_hot and slow_cold, so the threshold is now a shift of QD's base below QR's. A PTAT offset, the usual choice for a detector, would have moved the low trip by 4.6 dB over -40 to 125 C, because at the low threshold the detector is square-law and its output falls as 1/T. The offset is therefore a fraction of VBE, taken from a divider across QR's own base-emitter junction.

## Overload detector: slow comparison node and base currents

The comparison node took 4 to 7 ns to settle, through a Miller effect across QD's base resistor and the self-heating of two HBTs at unequal collector voltages, so the trip depended on how long a level was held by 1.5 dB. RX across the mirror holds CD within a few mV of CR near the threshold, and the second stage's input device drains into a diode, so the node settles in about 0.1 ns. The base current of QD through its tap switch moved the low trip by 2 dB at slow_hot, and a dummy switch MSR in the replica's base path now matches it.

## Overload detector: glitches at the wake edge and at GS edges

On the chain, SAT reached 0.52 V at the wake edge (0.67 V on the cell alone), because the last gain stage's output started at 0 V while the supply rang. MP9, on VCC, now holds that node high while the detector is powered down. A cap on the high-gain tap against the switches' charge injection slowed the move to that tap, and SAT rose for 5 ns when GS fell with a tone at the output. The high-gain tap now has a divider of its own with a fifth of the resistance. At a low-gain wake at fast_cold the supply's ringing lifted QD's base 3 mV above QR's for 2 ns and SAT rose: CR gives QR's base the time constant that CC gives QD's. CR in turn caused a start-up glitch on the cell bench's bare feed, and RPD and CPD now hold SAT low for about 10 ns after the wake edge.

## Overload detector: high threshold above slow_hot's output P1dB

The first high-gain threshold sat at -0.4 dBm at RFOUT on the extracted cell, from an output P1dB of +1 to +3 dBm. On the detect bench's staircase the output P1dB at slow_hot is only -0.45 dBm (input P1dB -18.15 dBm, gain 18.7 dB), and detect_trip read +0.24 dB at slow_hot, above its limit of 0 (`signoff sim signoff/rostra_lna.toml detect --corner slow_hot`). The high tap now puts the threshold at -2.1 dBm on the schematic, inside the window of -2.75 to -0.43 dBm that the four corners leave.

## Power-down current with the overload flags and two detectors

The sequencer with its first overload logic drew 5.54 uA in the power-down bench at fast_cold (125 C, 1.26 V). Measuring each cell's supply current showed the flip-flops at 69 to 87 nA each, the clock gate at 1.39 uA and the input buffers at about 19 nA each. ovlk became the second synchroniser stage itself, the quiet count is updated at the frame end and overridden at the third edge, and the flow buffers only the outputs, which took the bench to 4.78 uA. With the first detector, whose 28 um lv PMOS header leaked about 0.11 uA of the cell's 0.22 uA powered down, rx2_powerdown read 5.19 uA against 5 uA (`signoff sim signoff/rostra_lna_rx2.toml rx2_powerdown --corner fast_cold`). An lv PMOS leaks about 39 nA per 10 um at 125 C, ff, for L = 0.18 um, and its ratio of on-current to leakage hardly improves with length, while a thick-oxide sg13_hv_pmos leaks about 0.8 nA per 10 um and passes 12.5 uA per 10 um at ss with a 30 mV drop. The header is now a thick-oxide sg13_hv_pmos of 200 um by 0.45 um. A thick-oxide NMOS of 80 um under MN9, gated by VCCD, stops that stage leaking from VCC, because a 12 um footer (10 mV drop) raised the low-gain trip by 0.7 dB at slow_hot, and a footer shared by MN7, MN8 and MN9 let MN9's leakage flow back through MN8 and MPO (53 nA). The output inverter's PMOS was lengthened with its NMOS narrowed, since a weak PMOS alone lowered the inverter's threshold by 70 mV and raised the low trip by about 0.6 dB. The cell now draws 26 nA powered down at ff, 125 C and 1.26 V (schematic), and rx2_powerdown reads 4.96 uA, 0.04 uA inside its limit (`signoff sim signoff/rostra_lna_rx2.toml rx2_powerdown --corner fast_cold`, before the sign-off run).

## Overload detector's low threshold over mismatch

The kit draws each npn13G2 unit's area with a 10 % sigma, which puts about 3.7 mV of sigma between QD and QR, while the low-gain threshold is a shift of about 1.2 mV. Over 10 mismatch samples at tt on the extracted cell (`signoff sim signoff/lna_detect.toml cell --corner tt --samples 10`, the cell before the high threshold moved), 4 samples had SAT high at -28.5 dBm, the lowest level of the low-gain staircase, 3 never tripped up to -22.5 dBm, and 3 tripped at -26.1, -27.7 and -28.2 dBm. The high threshold held within -0.38 and -0.62 dBm. A sample whose SAT is high with no input holds the automatic step in low gain for good. Nothing in the cell can close this: the signal at the low threshold is 16.8 mV at RFOUT, so the square-law output is about 2.7 mV. An offset cancelled while the chain wakes, before ready, when no echo is present, is the remedy. `make detect-mismatch` runs the drawn cell over 20 samples at tt: 7 had SAT high at -28.5 dBm, 7 never tripped up to -22.5 dBm, 5 tripped between -28.4 and -22.6 dBm, and sample 10 gave no figure, as its transient found no operating point (timestep too small) (`make detect DETECT_JOBS=4` at commit e13d040). An earlier run of the same circuits on another machine of this kind had 8 samples with SAT high and all 20 simulated.

## CPU time of the detector's benches

The detector's benches run the awake chain with a 79 GHz tone, and every nanosecond of tone in compression costs seconds of CPU, more now that the detector adds some twenty MOS devices to each chain transient (twice the CPU of each time point, see Runs near signoff's time limit). The first automatic-step bench, with gear integration and 48 ns of echo over a 308 ns run, had not finished after 30 minutes of CPU at fast_cold, while the same deck with no echo took 165 s (`signoff sim signoff/rostra_lna.toml auto_function --corner fast_cold` and copies of its run deck, several runs at a time on this 8-core machine). Attempts, in order: trapezoidal integration with KLU in place of gear (kept, as in the staircases); the echo gated to 6 ns in frame 1 and 13 ns in frame 2 with the run cut to 304 ns (kept); and a tolerance of 1e-3 in the quiet frame alone, whose row asks only whether SAT rises, with about 6 dB between the tone at RFOUT and the threshold (kept). The staircases keep reltol 1e-4, because their P1dB and gains are rows. The share that the new benches take of the single channel's sign-off run is in the README (Run times).

## Runs near signoff's time limit

signoff stops a run after 30 minutes of wall time unless its bench gives its own limit, and none of the chain's benches did. With the detector in the chain, the low-gain wake-up at tt took 18 min 9 s of wall time and 1058 s of CPU alone on this machine (2.4 GHz cores), against 9 min 50 s and 561 s on a scratch copy with the detector taken out and SAT held low through 100 kohm, over the same 441,000 time points (`signoff sim signoff/rostra_lna.toml wakeup_lowgain --corner tt --samples 0` in each, on the circuits of commit a5eae47): the detector's devices double the cost of every time point of a chain transient. In CI the seven sign-off runs and the README's benches share the 8 cores, with a load average of 13 to 20 for the first 40 minutes, and the low-gain wake-up took 6010 s of CPU over its four corners in the CI run of commit 33161df, about 25 minutes of CPU a corner, which left little room under the limit at that load, and a slower machine of this kind or more load beside it would have a run stopped and its rows left unmeasured. In the CI run of commit 7b70a16 the low-gain wake-up took 19.3 to 21.3 minutes of wall time at each corner and the high-gain staircase 20.3 minutes at tt (README, Run times). An earlier timing of the same bench ran from another output folder (`--out`), whose depth broke the relative path by which the co-simulation finds the compiled logic, so the chain stayed awake all run; it is not used. The fix: the chain's transient benches with a tone may run for 120 minutes and the strong-drive runs for 180, and the two channels' function bench for 240 (signoff/rostra_lna.toml and signoff/rostra_lna_rx2.toml). A limit stops a hung run and judges nothing of the design.

## Strong-drive and supply-edge runs without the detector's nodes

The benches overload, overload_lowgain and supply_edge save only the nodes of rated devices, to keep their raw files small, and the list was not extended when the detector joined the chain. The stress measurement reads the netlist that was simulated, so it lists the detector's devices, and it stops with "the run did not save the nodes ..." when a node of a rated device is missing from the raw file (tests/test_stress.py, test_missing_node_fails). The single channel's sign-off failed on its rows in the CI run of the commit that added the detector's response check, whose printed part did not name the rows, and the missing nodes were found while looking for the cause. The three benches now also save the detector's 17 nodes, by the names of its extracted cell, and the check that failed is the one that caught it.

## Cascade model without the detector

When the detector joined the chain at RFOUT, the model's sections still ended at the output network, so the cascade left out the detector's tap while the whole chain beside it carried it. The model's S21 at 79 GHz then stood 0.09 to 0.19 dB above the chain's in high gain and about 0.32 dB in low gain (bench model in a CI run of the chain before this fix, on a commit that did not land), inside the 1.5 dB limit but ten to forty times the error before. The output section now carries the detector on its far end, as the chain does, and the error at tt is 0.032 dB in high gain and 0.049 dB in low gain (`signoff sim signoff/rostra_lna.toml model --corner tt`).

## Power-down current with the logic cells' own layout

The power-down benches took the kit cells from their plain SPICE netlists, which have junction areas but no layout capacitance, and carried no wire loads, and they read 4.78 to 4.96 uA at fast_cold (125 C, 1.26 V). With every kit cell taken from its own layout, extracted as the drawn cells are, and the wire capacitance of the flow's extraction on every routed net, the same benches read 5.047 uA (powerdown), 5.090 uA (powerdown_lowgain) and 5.193 uA (rx2_powerdown) at fast_cold against their limit of 5 uA (`signoff sim signoff/rostra_lna.toml powerdown --corner fast_cold` and its twins, on the sequencer of commit cd70c03). A scratch copy of the run deck with a separate supply source on every cell put 1.81 uA in the 25 flip-flops, 1.63 uA in the clock gate, 0.28 uA in the seven hold delays, 0.25 uA in the output and placement buffers and 0.18 uA in the clock buffers. The clock gate alone drew 56 nA with its clock stopped, so 1.57 uA was the charge of its own clock inverters at 100 MHz. A kit sg13g2_or2_1 in front of the clock gate now holds the gate's clock input high while the gate is closed, so in power-down the free-running clock reaches nothing but that OR gate's input, and the three benches read 3.50, 3.52 and 3.62 uA at fast_cold, and 3.52, 3.54 and 3.63 uA with the delay cell that a later review added in front of the OR gate (CI run of commit d188821). The first routed netlist with the OR gate left the co-simulated wake-up with PD low for the whole run. rst_n was low from the operating point with no edge, so the enable stayed unknown, the held clock never fell, and the clock gate's Verilog model let no edge through, so reset was never applied. The raw rst_n now opens the gate as well.

## P1dB benches' integration step

The P1dB benches integrated with gear at a 0.8 ps maximum step, 16 points in a 79 GHz period. Gear's damping and the long step took more off the small-signal gain than off the compressed levels, so the benches read the input P1dB high: -23.8 dBm at tt in high gain where the converged figure is about -25.2 dBm. On the same circuits at tt (`signoff sim` of copies of the two benches in a scratch configuration), trapezoidal integration gave a gain at -45 dBm of 27.104, 27.149, 27.240 and 27.262 dB at maximum steps of 1, 0.5, 0.25 and 0.125 ps, against 27.276 dB from the model bench's AC run of the chain, and input P1dBs of -24.85, -25.00, -25.20 and -25.22 dBm. In low gain the P1dBs were -5.13, -5.24, -5.35 and -5.31 dBm, with the gain at -35 dBm within 0.01 dB of the AC run's 5.603 dB at 0.125 ps. Both benches now integrate by trapezoid at a 0.25 ps maximum step, where halving the step moves the P1dB by 0.02 dB in high gain and 0.04 dB in low gain, and a level takes about as long as at 0.125 ps because the error control sets the step in the compressed levels. At fast_cold the high-gain bench then stopped with 'timestep too small' at the last level's stop time of exactly 8 ns (`signoff sim signoff/rostra_lna.toml p1db --corner fast_cold` at commit d188821), where a copy whose levels ran 20 ps longer finished with -30.61 dBm and a copy with trapezoidal damping (xmu 0.4) took 2 dB off the small-signal gain. Each level of both benches now runs to 8.02 ns.

## CI past its time limit

CI did not finish within its limit of 120 minutes on the machine that runs it, after the P1dB benches moved to their finer step and the power-down benches took the logic cells from their layout. A CI run here on commit d188821 had taken 145 minutes, beside other runs. Three causes added up. Every sign-off run started as many ngspice runs as there are cores, so seven runs side by side put several times as many processes on the cores, and the strong-drive run at fast_cold, the longest of all, started after 28 minutes and then got a small share of a core (103 minutes of wall time in that run). The README's `make` ran every bench at tt in a fresh clone beside the tests, about 85 minutes of CPU that repeated the sign-off's own tt runs, and setsid gave it a session of its own, which the kernel's per-session scheduling (autogroup, on here) served as a peer of the whole sign-off, so its nice value did not hold it back: it ended 27 minutes into the sign-off of that run. The chain's transients with a tone solved their matrices with ngspice's default solver. The fix: the single channel's sign-off keeps every core and the other configurations take one or two each (Makefile, signoff target); the low-gain wake-up rows come first among signoff/rostra_lna.toml's rows, because signoff starts a run's benches in the order of their rows; the strong-drive benches and their four rows moved to a configuration of their own, signoff/rostra_lna_stress.toml, after a CI run here on commit 8e07e4c (with the other changes of this note) passed in 82 min, where the high-gain strong-drive run started 15 minutes in, behind the specification's rows, and ended alone after 59 minutes of wall time; in that configuration the strong-drive runs start at once at normal priority and every other sign-off run at nice 5, because at equal priority, beside the eight runs of the single channel and the others, they got 0.6 of a core each in the first 25 minutes of a CI run here; the README's `make` runs at nice 10 in CI's own session, where setsid had given it a session of its own; `make` runs the short benches, and `make tone-benches` the transients with a tone; and the wake-up, function and gain-step benches use KLU, which took 18 % off the low-gain wake-up (1379 s to 1133 s of CPU at tt), 21 % off the function bench and 26 % off the two channels' function bench with the same figures within 0.01 dB (`signoff sim ... --corner tt` of each, before and after). The power-down bench gained nothing from KLU (150 s against 162 s) and keeps its solver. The CI run of commit a269146 passed in 72 min 5 s with every figure of the CI run of commit d188821 within 0.1 %, the strong-drive runs ending after 59 minutes and the single channel's run, with its planted faults, after 72.

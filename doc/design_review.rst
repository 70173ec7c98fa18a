Design review
=============

The plan was reviewed twice before design work, once more after the architecture changed, and again for the gain step. Every finding is listed here with the test or run that covers it. Figures name the command that made them. Figures marked "run" come from ``signoff run signoff/rostra_lna.toml`` on the chain with the gain step (its table is ``build/signoff/rostra_lna/spec/table.md``) unless another command is named. A failing case keeps the figures of the circuit in which it was found.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - Four stages of 5.5 dB less 2 dB of resonator loss give 20 dB at typical. At slow_hot a 0.4 mA unit loses fT and beta, about 7 dB over the chain, which leaves 10 to 12 dB.
     - Each unit runs at about 1.2 mA, where the kit model's gain at 80 GHz is within 0.5 dB of its peak, and each stage has four units. Stage 2 carries 50 pH of emitter degeneration for the input P1dB and stage 3 18 pH for its own stability (M1), and the chain has 26.8 dB at typical (run).
     - Rows gain and gain_mismatch at every corner: 18.4 dB at slow_hot (run), and 17.8 dB at the crossing of slow transistors with fast passives (``make crossings``). The voltage gains at 79 GHz between interstage nodes in that run are 10.3, -2.0, 5.3, -3.7 (resonator section) and 8.3 dB for stages 1, 2, 3, the resonator and stage 4 at slow_hot, against 11.5, 0.1, 8.0, -5.1 and 11.0 dB at tt. The resonator section's loss at 79 GHz is the divider of CS3, N4 and CR, not the branch: without the branch the least in-band S21 is lower (row filter_inband_loss).
   * - DR2
     - serious
     - With RS = 100 ohm the resonator discriminates 0.15 dB between 55 and 79 GHz, while each transistor has 1.5 to 3.8 dB more gain at 55 GHz.
     - The resonator branch sits at N4, between two series caps, where the node presents about 82 ohm at 55 GHz without it, and RS is a few ohms of rsil (C1). The interstage networks are high-pass pi sections.
     - Rows rejection and rejection_mismatch: 21.5 dB at tt, 14.9 dB at slow_hot, and at least 19.9 dB in the mismatch samples (run). ``make rs-sweep`` runs the chain at typical with a 100 pH feed for RS from 3 to 448 ohm: rejection falls from 30.1 to 8.8 dB as RS rises (30.3 to 7.4 dB before the gain step), so RS is 4.5 ohm of rsil.
   * - DR3
     - moderate
     - A closed-form Z2 without the coil's own 2.8 ohm understates in-band resonator loss by 0.8 to 1.4 dB.
     - Z2 carries RL in series with RS.
     - ``tests/test_resonator.py`` compares the closed form, with RL, against a nodal solve. The model_agreement row waits for the model (pending).
   * - DR4
     - moderate
     - ngspice 45 gives a resistor with temp= noise at that temperature plus TNOM, so the noise figure reads 0.3 dB low.
     - Noiseless source and load (noisy=0), F = 1 + Sin / (4 k 290 K Rs).
     - ``tests/test_noise.py``: a resistive pad at .temp 16.85 reads 6.14 dB, its loss. Row noise_figure.
   * - DR5
     - serious
     - Q1's NFmin, the input loss and the stage gain all worsen at slow_hot, so 6.0 dB at typical becomes 8.8 dB.
     - Typical noise figure well under the plan's 5.2 dB.
     - Row noise_figure at every corner: 4.21 dB at tt and 6.33 dB at slow_hot (run), and 6.45 dB at the crossing of slow transistors with fast passives (``make crossings``).
   * - DR6
     - moderate
     - A first-entry measurement reports a collector current that overshoots through its band as settled.
     - wake_ns is the last exit of any current from its 2 % band.
     - ``tests/test_settling.py``: an RC step settles in 3.91 tau, an overshooting step is judged at its last exit, and two currents are given in both orders. Row wakeup.
   * - DR7
     - moderate
     - A 10 mV step across RB with tau of 8 ns and the thermal tail reach 84 ns at slow_cold.
     - RBk CBk is at most 0.9 ns and the step about 6 mV. Fast-charge is held for one clock period (C3).
     - Row wakeup at every corner: 31.9 ns at slow_cold and 33.8 ns at fast_cold, the worst, with the gain step's DC-block caps (run, GR4).
   * - DR8
     - moderate
     - IREF feeds every base, QM runs cooler than the stage units, and stages of fractional unit counts cannot be built.
     - M = 2, whole units, and RBk plus each stage's stabilising rppd equal to 600 ohm with 2 RBM = 4 x 600 ohm.
     - The wakeup bench prints each collector current: 4.55, 4.36, 4.70 and 4.69 mA at tt against 4.8 mA (run). Stages 2 and 3 are low because the fixed-loss coil model puts their emitter coils' 79 GHz loss, 1.7 and 0.6 ohm, in the DC path as well. Row dc_power (24.1 mW) and gain_mismatch (least 26.7 dB). The drawn core's own row holds each current within 7.3 % of twice the reference (``signoff run signoff/lna_core.toml``).
   * - DR9
     - serious
     - A free-running clock into about seven flip-flops draws about 21 uA in power-down, which d_cosim does not show.
     - The sequencer's clock passes the kit clock gate sg13g2_lgcp_1, closed in power-down.
     - Row powerdown_current at 125 C and 1.26 V: the routed lna_ctrl at transistor level, with the drawn core, draws 1.72 uA at tt and 3.39 uA at fast_cold with the two-channel sequencer (run), against 1.60 and 2.82 uA with the single-channel one.
   * - DR10
     - moderate
     - ngspice's default maximum step follows TSTEP, so an RF transient takes about 500,000 steps a corner.
     - Every transient sets its maximum step.
     - The README records each bench's time at tt and the time of the whole sign-off run.
   * - DR11
     - serious
     - A fixed series loss makes the coil lossier below 79 GHz than a real coil and less lossy above it, which flatters stability and rejection.
     - Two coil variants, fixed and square-root ladder, and the worse of the two is reported.
     - The sp and noise benches run both coils. Rows stability_k, stability_delta, rejection and noise_figure take the worse.
   * - DR12
     - serious
     - Four stages isolate about 70 dB, so the chain's k stays high while one stage is only conditionally stable.
     - Each stage's own two-port is cut at its interstage nodes and held to k above 1 and abs(Delta) below 1.
     - Project rows stage1_stability_k to stage4_stability_delta. With every cut stage biased (M1), the least stage k is 1.11 (stage 2, fast_cold) and the greatest stage abs(Delta) 0.953 (stage 4, fast_cold) (run). Project row function_spur holds the largest output tone away from 79 GHz under -15 dBc: -37.6 dBc at worst (fast_cold).
   * - DR13
     - moderate
     - Bypass caps sized up to the tau limit (about 70 pF) take 40 ns to charge from IREF at slow_cold.
     - CB1 to CB4 are 1.95 pF and CM 3.8 pF, about 5 ns of charge.
     - The wakeup bench prints charge_ns, the time from the enable edge until the master node is within 2 % of its final value: 13.7 ns at tt (run), 4 ns after the first clock edge.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR1
     - serious
     - A final value averaged over the last 10 ns of a run that ends while a current is still moving hides a 30 ns tail, and the row passes 26 ns late.
     - Each final current is the chain's own DC operating point awake (PD and FC low), in the same run and sample (C6). The run lasts 200 ns after the enable edge and fails if the last sample is outside the band.
     - ``tests/test_settling.py`` fails a run shorter than 200 ns and a run whose last sample is outside the band. Row wakeup.

Findings on the revised plan
----------------------------

The architecture changed in three ways: units at 1.2 mA in stages of four, the resonator between two series caps, and an R-C return on the output coil. A fresh review of the specification and the revised plan (rostra-lna architecture, doc/architecture.md) reported these.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - In a mismatch run the twin chain draws its own devices, so its currents differ from the chain's by about 12 % and the 2 % band can never be met.
     - The twin is gone. Each final value is the chain's own awake operating point in the same run and sample (C6).
     - Project row wakeup_mismatch over 10 samples at tt: 30.0 to 31.6 ns (run).
   * - R2
     - serious (size estimated)
     - Gear integration at a 0.8 ps step shifts and damps every tuned section at 79 GHz, so the function bench could read several dB low and hide an oscillation above 100 GHz.
     - The function bench caps its step at 5 ps and lets the error control resolve the tone, which it does in steps of about 0.2 ps. Stability above 100 GHz is held by the per-stage k rows from the S-parameter bench, which has no time step.
     - At tt the function bench reads 32.85 dB against 33.01 dB for S21 at 79 GHz from the sp bench with the same coil, 0.16 dB low. The P1dB bench, with gear at a fixed 0.8 ps cap, reads 32.44 dB at its lowest level, 0.57 dB low, and takes its 1 dB point against that level.
   * - R3
     - moderate
     - cap_cmim has no plate inductance. The kit's cap_rfcmim gives a 1.97 pF bypass cap about +j11 ohm at 79 GHz, and the resonator's CF acts as about 149 fF.
     - Every cap of the top level is an lna_mim, with its plate and feed inductance and 0.5 ohm of feed resistance as explicit parasitics. Each bypass cap in lna_core is eight 12.7 um plates in parallel, and the chain was tuned again.
     - ``make rfcmim-run`` adds the inductance to every plate of the extracted lna_core. With the ladder coil, at tt and with a 100 pH supply feed, the chain with the gain step keeps 27.1 dB of least in-band S21, 20.5 dB of rejection and k of 25.1, against 27.0, 21.5 and 25.5 without. The first run of the original tuning with every plate's inductance gave k of 0.45 and -7.4 dB of rejection (see the design failures).
   * - R4
     - moderate
     - The power-down bench runs the clock gate and buffers at transistor level, but the flip-flops only as RTL, which leaves an estimated 0.8 to 1.0 uA uncounted.
     - The routed netlist of lna_ctrl goes into the power-down bench once the flow is built.
     - Pending (ctrl_flow). The measured 1.43 uA at fast_cold leaves 3.6 uA of the 5 uA limit.
   * - R5
     - minor
     - An input P1dB of -25 dBm at 32 dB of gain needs +6 dBm out of stage 4, which 4.8 mA cannot swing.
     - Stage 2's emitter degeneration lowers the gain to 27.5 dB, so stage 4 need swing only about +2 dBm.
     - Row input_p1db: -29.2 dBm at tt with the first chain. The emitter degeneration of stages 2 and 3 later traded gain for it, and it reads -23.4 dBm at tt (C4, M1, run).
   * - R6
     - minor
     - The stage units self-heat more than QM, beta at slow_hot is 193 rather than 240, and the PD switch holds the master node at 0.35 V at slow_hot.
     - None needed. The current error is within the budget and 0.35 V leaves each unit off.
     - The wakeup bench prints the collector currents at each corner (4.49 to 4.69 mA at slow_hot, 4.58 to 4.89 mA at tt). Row powerdown_current.
   * - R7
     - minor
     - If the synchronised reset feeding the clock gate's enable had the wrong polarity, the gate would stay shut after reset and the first wake would come two edges late.
     - The enable uses the active-low synchronised reset, so the gate stays open until the synchroniser releases.
     - ``rtl/tb_lna_ctrl.sv`` holds en low for ten edges after reset, raises it and checks pd against its cycle model at every edge. Row ctrl_bench. The wakeup and function benches see pd fall at the first edge after en.

Findings on the first chain
---------------------------

The landed netlists were run outside the project in plain ngspice decks at tt with the fixed coil (.sp analysis, 50 ohm ports). These findings changed the architecture. Figures marked "run" come from ``signoff run signoff/rostra_lna.toml`` with lna_core and lna_filter extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - The resonator did no work. With its branch opened the chain had 33.05 dB of least in-band S21 and 32.42 dB of rejection, against 32.49 and 31.90 dB with it, and S21 at 55 GHz hardly moved with RS. CS3 with LC3 and its plate inductance was series-resonant between 55 and 60 GHz, so N4 sat at about 2 ohm at 55 GHz and that plain L-C notch carried the rejection.
     - Stage 3's output network puts that resonance near 20 GHz, so N4 is about 82 ohm at 55 GHz without the branch. The branch is RS 4.5 ohm of rsil, LF 194 pH, CF 5.45 um (45 fF) with RP 1.69 kohm, and CR of 5.1 um. The sp bench builds the same chain without the branch.
     - Project rows filter_suppression (at least 8 dB) and filter_inband_loss (at most 2 dB), worst coil and supply feed. Run: suppression 14.3 dB at slow_hot to 16.5 dB, in-band loss -2.42 to -0.54 dB (the branch, inductive in the band, raises the gain a little). ``make rs-sweep``: rejection falls from 33.1 dB at RS 3.1 ohm to 7.3 dB at 448 ohm.
   * - C2
     - serious
     - No supply decoupling. With VCC fed through 100 pH and 0.3 ohm, Rollett k fell to -3.58 near 53 GHz, abs(Delta) rose to 4.3 and rejection to -12.7 dB. With 1 nH k was -3.65, and the wake-up transient at fast_cold did not finish in 12 minutes.
     - Each collector coil returns to its own node Dk, grounded by eight 12.7 um lna_mim plates and fed through RDk, 10 ohm of rsil. Every bench feeds VCC through lsup and 0.3 ohm, and the sp bench runs lsup of 0, 100 pH and 1 nH.
     - Rows stability_k and stability_delta, worst over coils and feeds. Run: least k 5.34 at fast_cold, greatest abs(Delta) 0.845. Planted fault ``tests/faults/decoupling_to_vcc.patch`` (decoupling plates returned to VCC) fails stability_k (k -0.97 at tt).
   * - C3
     - moderate
     - The fast-charge window set the wake-up time. At tt every collector current was within 2 % by about 55 ns, but ic3 sat 2.2 % high while FC was closed, until FC opened at 85 ns.
     - FC_CYCLES is 1. The wakeup bench at tt gave 19.7 ns with one cycle, 30.1 ns with two and 27.1 ns with none (``signoff sim signoff/rostra_lna.toml wakeup --corner tt`` with each value, schematic core, before the retune).
     - Rows wakeup and wakeup_mismatch. Run: 18.2 ns at tt, 26.8 ns at fast_cold, 18.1 to 18.6 ns over 10 samples.
   * - C4
     - moderate
     - Least in-band S21 spanned 22.5 dB at slow_hot to 40.5 dB at fast_cold, and the excess gain at fast_cold sets the input P1dB there.
     - Stage 2 takes 80 pH of emitter degeneration, which moves 5.5 dB from gain to input P1dB at every corner. The p1db bench was run once at fast_cold before it.
     - ``signoff sim signoff/rostra_lna.toml p1db --corner fast_cold``: -37.9 dBm at 41.5 dB of small-signal gain, before the degeneration. Stretch row input_p1db at tt: -29.8 dBm with 5 pH, -26.7 dBm with 40 pH (``signoff sim signoff/rostra_lna.toml p1db --corner tt``), and -24.1 dBm with 80 pH, which met it. Stage 2 has 50 pH since stage 3 took 18 pH (M1), and the row reads -23.5 dBm (run).
   * - C5
     - minor
     - Per-stage abs(Delta) was close to 1 below the band (stage 4: 0.9935 at slow_hot).
     - The shunt coils of stages 1 and 4 return through 1.25 ohm of rsil.
     - Rows stage1_stability_delta to stage4_stability_delta. Run: at most 0.953 (stage 4, fast_cold), with the cut stages biased (M1).
   * - C6
     - moderate
     - The wake-up twin drew its own mismatch, so no mismatch run of wakeup was possible (R1).
     - The transient's own operating point is the chain awake, because d_cosim holds the sequencer's outputs at 0 through it. Reset powers the chain down at the first clock edge (5 ns), and en rises 60 ns later.
     - ``tests/test_settling.py`` fails a run whose first sample is not at 0 s or whose currents are not below 2 % at the enable edge. Row wakeup_mismatch.

Findings on the plan with the decoupled chain
---------------------------------------------

A fresh review of the specification and the revised plan (rostra-lna architecture, doc/architecture.md) reported these. The reviewer worked by hand and with small decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - moderate
     - Suppression moves with abs(Z2(55 GHz)). An rsil RS at wcs and 125 C with cap_cmim 10 % off raises abs(Z2(55 GHz)) by about 2.2 dB and moves fr2 by 3 GHz, which would use up a 2 dB allowance on a 10 dB design.
     - The branch was tuned to more than 14 dB of suppression at every corner, against the row's 8 dB.
     - Row filter_suppression: 14.4 dB at slow_hot (run), and 15.2 dB at the fast, hot, low-supply crossing. The crossings with slow transistors and fast passives, and the reverse, are run by ``make crossings`` (README).
   * - P2
     - moderate
     - The closed-form Z2 leaves out CF's plate inductance (11.2 pH in the chain), so its fr2 lies above the branch in the chain, and the filter bench, built from the extracted cell with capacitance only, cannot see it. lna_mim's 0.5 ohm feed is below the 0.70 to 0.75 ohm of the kit's cap_rfcmim.
     - The model's closed form takes LF plus CF's plate inductance, the drawn cell's own capacitance at TOP and LA, and CR with its plate inductance and feed resistance. The feed stays at lna_mim's 0.5 ohm.
     - Row model_agreement: at most 0.023 dB at every corner (run), so the feed's 0.2 ohm cannot matter. The drawn branch's own row against the same closed form: at most 0.71 % (``signoff run signoff/lna_filter.toml``).
   * - P3
     - minor
     - The units' electro-thermal tail (thermal time constant about 4.9 ns) adds to the wake-up, about 30 ns at fast_cold in place of 20 ns.
     - None needed. FC_CYCLES was chosen from runs at tt and slow_cold, and the row is run at every corner.
     - Row wakeup: 33.8 ns at fast_cold (run).
   * - P4
     - minor
     - The PD switch holds the master node at 0.35 V at slow_hot and 0.22 V at slow_cold, not under 0.2 V as the plan said.
     - The plan and the core's comment give the measured voltages. 0.35 V keeps every unit off.
     - Row powerdown_current: at most 3.39 uA, with the routed two-channel logic (run).
   * - P5
     - minor
     - RFOUT is not DC-blocked. LOS, LO and RO make about 50 ohm to VSS.
     - The port tables say so, and the next stage must be AC-coupled.
     - None (a documented property).
   * - P6
     - minor
     - The power-down bench runs the flip-flops of lna_ctrl as RTL, about 1 uA uncounted at ff and 125 C.
     - The routed netlist goes into the bench with the flow (R4).
     - Row powerdown_current with the routed lna_ctrl at transistor level: 1.72 uA at tt and 3.39 uA at fast_cold (run).

Findings on the built chain, the model and the logic
----------------------------------------------------

These were found while the model and the flow were built, on the circuits and benches then in place.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - serious
     - The sp bench switched its 50 ohm ports straight onto each stage's nodes. A port source is also 50 ohm to ground at DC, so every cut stage lost its bias through the shunt coil and read -12 to -17 dB at 79 GHz, and the per-stage k rows judged stages that were off. Biased, stage 3 (5 pH of emitter wiring) had k of 0.84 at tt and 0.67 at fast_cold.
     - Both ports reach the cut through 1 nF. Stage 3 takes an 18 pH emitter coil, and stage 2's degeneration goes from 80 to 50 pH to keep the gain at slow_hot.
     - Project rows stage1_stability_k to stage4_stability_delta: least stage k 1.11 (stage 2, fast_cold), stage 3 1.15 (run), and 1.09 at the fast crossing with slow passives (``make crossings``). The model bench prints each section's S21 at 79 GHz from DC-blocked ports: 6.1, 3.1, 6.7 and 7.3 dB at tt (run).
   * - M2
     - moderate
     - A cascade of sections cannot follow one stage reaching another through a shared supply feed, so the model could miss what the 1 nH bond wire does to the chain.
     - The model's sections and its chain are each fed through 1 nH and 0.3 ohm, as in every other bench. Each collector coil returns to its own decoupled node, so the stages share next to nothing through the feed.
     - Row model_agreement at every corner on the 1 nH feed: 0.018 to 0.023 dB (``signoff sim signoff/rostra_lna.toml model --corner NAME``).
   * - M3
     - moderate
     - ngspice's .sp noise figure does not follow the circuit temperature, and a section's noise figure in 50 ohm does not cascade when the interstage impedances are far from 50 ohm.
     - Each section's noise parameters are fitted from .noise at six source impedances and cascaded as noise correlation matrices.
     - tests/test_model.py (a pad's noise at 290 K, the fit on hand parameters and on scattered data). The model's noise figure at 79 GHz is within 0.002 dB of the chain's .noise at every corner (run).
   * - M4
     - moderate
     - The ctrl bench exited non-zero on a failed check, so a logic fault gave no figure and could not be caught.
     - The bench runs ``ctrl-bench``, which fails only when the testbench does not finish, and the rows judge the counts.
     - Fault tests/faults/fc_one_cycle_late.patch (fc released a clock late) is caught by row ctrl_bench (run).
   * - M5
     - moderate
     - The resonator's closed form left out the drawn cell's own capacitance at TOP and LA, about 1.05 fF each, which moves abs(Z2) at 79 GHz by 6 to 7 %.
     - The filter bench and the model measure both at 1 GHz and take them as shunt elements on either side of RS.
     - Row branch_closed_form: 0.67 to 0.71 % (``signoff run signoff/lna_filter.toml``). tests/test_resonator.py compares the closed form with both capacitances against a nodal solve.
   * - M6
     - minor
     - The routed sequencer's flip-flops and hold buffers leak at 125 C, which the bench with the gate cell alone left out.
     - The power-down bench runs the routed netlist with every kit cell at transistor level.
     - Row powerdown_current: 3.39 uA at fast_cold (run), 3.09 uA at the fast, hot, low-supply crossing (``make crossings``).

Findings on the landed chain
----------------------------

These were found on the chain as signed off before the gain step: the README's commands in a new clone, and a plain ngspice deck outside the project (.sp analysis, 50 ohm ports, VCC through 1 nH and 0.3 ohm, the extracted lna_core and lna_filter, fixed coil unless said), which reproduced the README's 26.79 dB, k of 23.9 and S11 of -11.18 dB at tt and 18.45 dB at slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - In a new clone with an empty HOME, ``make`` ran every bench at tt in 9 min 17 s and then stopped with "benches: model failed at tt" (exit 2), although the model bench had printed its figures. The Makefile took any line that held the word "error" for a failure, and s21_error_db is a figure's name.
     - Each bench is judged by the exit status of ``signoff sim``, which is non-zero when a run fails, and the benches run side by side, one ngspice thread each. ``.ci/run`` runs ``make`` before ``make test``.
     - ``.ci/run`` (the README's main command on every landing).
   * - L2
     - moderate
     - Every bench tied the chain's VSS, the ports' grounds and the supply's return to one ideal node. With an inductance LG between the chain's VSS and the rest: at tt 1 pH gave k of 4.98 and S11 of -9.1 dB, 2 pH k of 2.09 and -7.7 dB, 5 pH k of 0.28 at 85 GHz and S11 of -2.6 dB. At fast_cold 1 pH gave k of 2.44 and S11 of -6.31 dB (-6.37 dB with the ladder coil), and 2 pH k of 0.75 and -4.6 dB.
     - The sp bench runs the chain on its 1 nH feed with LG of 0.5, 1, 2 and 5 pH, in both gain modes and with each coil, and prints ground_tolerance_ph. The datasheet's operating conditions state the ground that the chain needs at each corner.
     - Project row ground_tolerance, at least 1 pH at every corner. tests/test_band.py (the range ends at the first inductance that fails, in either mode).
   * - L3
     - moderate
     - The gain spreads 13.5 dB over the corners, so the receiver is either short of headroom at fast_cold (input P1dB of -28.8 dBm in one run) or near its 15 dB floor at slow_hot (2.0 dB of margin at the crossing of slow transistors and fast passives).
     - The gain step answers the first. Its step is least at slow_hot, where the chain has the least gain, and most at fast_cold.
     - Project row lowgain_p1db at tt and fast_cold, and the README's P1dB at fast_cold in both modes (``signoff sim signoff/rostra_lna.toml p1db --corner fast_cold`` and ``p1db_lowgain``).
   * - L4
     - minor
     - rostra_lna/netlist.py, about 180 lines with tests, converted the routed Verilog to SPICE by hand, while the stock flow writes the routed netlist with power pins itself (its 6_final.cdl target).
     - The power-down benches include the flow's own 6_final.cdl. Its cells have the same pins in the same order as the kit's SPICE cells, which ngspice reads with the upper-case .SUBCKT lines and escaped names as they are. The converter and its tests were removed, and ``make flow`` stops if the routed cell's pin order changes.
     - Rows powerdown_current and lowgain_powerdown_current on the routed netlist from 6_final.cdl (run).

Findings on the gain-step and second-channel plan
-------------------------------------------------

One fresh reviewer read the plans of the gain step and of the second channel and worked cases by hand. G1 and G2 are covered by the two-channel configuration, whose figures come from ``signoff run signoff/rostra_lna_rx2.toml`` (its table is ``build/signoff/rostra_lna_rx2/spec/table.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - serious
     - Through a common ground inductance LG, one channel's output current drives the other's input. Isolation is about 200 / abs(S21) for 1 pH at 79 GHz, some 14 dB at fast_cold, so 40 dB needs about 0.05 pH.
     - The two-channel isolation is judged on the shared supply feed, printed against LG of 0.05 to 1 pH, and the datasheet states what ground 40 dB needs.
     - Row rx2_isolation: 72.5 dB at fast_cold, 91.8 dB at tt, ideal ground. The rx2_sp bench prints the isolation at 0.05, 0.1, 0.5 and 1 pH: 38.6, 32.6, 18.1 and 11.3 dB at fast_cold, 44.9, 38.8, 24.5 and 18.0 dB at tt, so the datasheet asks for less than 0.04 pH common to the channels' returns.
   * - G2
     - serious
     - Identical antennas drive both inputs in phase, so both output currents cross LG and each channel sees twice it: 1 pH common behaves like the single chain on 2 pH (k of 0.75, S11 of -4.6 dB at fast_cold).
     - A two-channel row on the even-mode two-port, at least 0.5 pH.
     - Row rx2_ground_tolerance: 0.5 pH at fast_cold (k 1.94, S11 -8.4 dB there, and k 0.51 at 1 pH), 1 pH at tt and slow_cold, 2 pH at slow_hot.
   * - G3
     - serious
     - N1 to N3 and N4B sit at one VBE through their shunt coils, so a DC shunt there turns its stage off and pulls the reference away from the master mirror, and a DC-blocked one detunes its node.
     - The switches at N2 and N3 hang behind DC-block caps with bleed resistors, the N4 switch sits on a node with no DC, and no switch carries current in either mode. The high-gain cost is held against the figures signed off before the step.
     - Project rows highgain_gain_typical (at least 26.3 dB) and highgain_nf_typical (at most 4.6 dB) at tt, the locked rows at every corner, and the README's comparison before and after the step (run).
   * - G4
     - serious
     - With gs_req high the function row's tone gain falls well under 15 dB, and a wake-up whose final currents come from the operating point (GS low) would misjudge a current step. The sequencer moves GS only at the wake edge, so a row on a GS edge while awake would time an edge that the IP with its sequencer never makes.
     - The locked benches hold gs_req low. Copies with gs_req high carry the low-gain rows, and the low-gain wake-up also waits for a 79 GHz tone to settle. The switches take no DC, so the operating point's currents are the final ones in both modes. gs_switch_ns is printed at tt for a user who drives GS directly, and has no row.
     - Project rows lowgain_function, lowgain_wakeup and lowgain_powerdown_current (run), and the bench gs_switch (``signoff sim signoff/rostra_lna.toml gs_switch --corner tt``).
   * - G5
     - moderate
     - The low-gain transients, the low-gain P1dB at two corners and a second configuration add some 35 min of CPU, which puts CI near 20 to 25 min.
     - CI is held under 25 min of wall time on 8 cores, and longer sweeps are make targets with recorded results.
     - The CI time in the README. The two-channel configuration took 4 min 48 s of wall time and 12 min of CPU alone.

Findings on the plan with the gain step
---------------------------------------

One fresh reviewer read the specification and the plan with the gain step (rostra-lna architecture, doc/architecture.md) and nothing else, and worked cases by hand and with small decks of kit devices. Figures marked "run" come from ``signoff run signoff/rostra_lna.toml`` with lna_core, lna_filter and lna_step extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - GR1
     - serious
     - A low-gain wake-up that carries a 79 GHz tone for 110 ns after the enable edge costs some 550,000 steps of about 0.2 ps, 15 to 30 minutes a corner by the function bench's rate, and the low-gain P1dB adds 9 to 18 minutes a corner. The low-gain power-down copy judges the same circuit state as the high-gain one.
     - The row asks for the tone, so the bench keeps it, from 64 ns to 176 ns, and the solver takes long steps again once it stops. The long low-gain rows come first in the configuration, so that their runs start early, no low-gain transient runs over the mismatch samples, and the low-gain P1dB runs five levels. The power-down copy stays: it shows at transistor level that a gs_req held high does not reach GS while the chain sleeps.
     - Measured: wakeup_lowgain 7 min 21 s at tt (``signoff sim``), p1db_lowgain 7 min 16 s at tt with eight levels (run), and the whole of CI in the README.
   * - GR2
     - moderate
     - The settled amplitude is the mean over the tone's last 10 ns, 100 to 110 ns after the enable edge. A tone whose envelope rises as 1 - exp(-t / 60 ns) enters 0.5 dB of that mean at 91 ns and passes, although it is 0.5 dB from its true final value only at 173 ns.
     - The measurement fails a tone that moves more than 0.1 dB inside its settled window. That tone moves 0.3 dB there. The collector currents are still judged on the 290 ns run and fail if their last sample is outside the band.
     - tests/test_settling.py, test_slow_tail_in_the_settled_window_fails (that case, stopped 110 ns after the enable edge) and test_unsettled_tone_fails.
   * - GR3
     - moderate
     - The loop through a common ground inductance has a gain of about abs(S21) x 0.5 ohm per pH / 50 ohm, 0.35 at 1 pH with 31 dB of gain, so fast_cold sits at the row's 1 pH with no margin, and the grid of 0.5, 1, 2 and 5 pH reads any slip below 1 pH as 0.5 pH. A drawn ground strip of 20 um by 10 um already has about 7 pH, and extraction carries no inductance.
     - The row and its grid stand as set. The sp bench prints k and S11 at each inductance in both modes, so the margin at 1 pH is seen. The datasheet tells the user that the input's and the output's ground returns must share less than 1 pH, for example by joining them to the plane at one point beside the chain. A finer search and a floorplan estimate of the shared ground are not done.
     - Row ground_tolerance: 1 pH at fast_cold, 2 pH at tt and slow_cold, 5 pH at slow_hot (run). At fast_cold with 1 pH in high gain, k is 1.94 and S11 -8.37 dB, and 2 pH fails (sp post, run).
   * - GR4
     - minor
     - In high gain, CG2 and CG3 charge at wake through the 5.2 kohm bleeds (3.1 ns), and the charging current crosses RB2 and RB3 after the fast-charge window has closed. In the reviewer's deck stages 2 and 3 came within 2 % at 17.4 ns, against 10.1 ns without the caps.
     - Accepted. Driving the switch gates with gs or fc would charge the caps through the closed switches during the fast-charge window, but would make GS high for the first clock of every frame, and the wake-up keeps 66 ns of margin. Low gain is not affected, because the caps charge through the closed switches.
     - Row wakeup: 25.5 to 33.8 ns over the corners, against 18.2 to 26.8 ns before the step (run). Row lowgain_wakeup: 19.7 to 27.6 ns (run).

Findings on the two-channel plan
--------------------------------

One fresh reviewer read the specification and the plan with its section on the second receive channel (rostra-lna architecture, doc/architecture.md) and nothing else, and worked cases by hand, with an ngspice run of both channels' mirrors on the kit's mismatch library and a circuit-node model of two amplifiers on one ground inductance. Figures marked "run" come from ``signoff run signoff/rostra_lna_rx2.toml`` with lna_core2, lna_filter and lna_step extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RX1
     - serious
     - The kit draws each npn13G2 unit's area with a 10 % sigma, so a two-unit master mirror moves every stage of its channel by 7 %. At the plan's 0.4 dB per 10 % of current per stage, the gain difference would have a sigma of 1.6 dB, and the phase match would suffer from the same cause.
     - The gain moves far less with current than the plan's figure: 0.1 dB for 5 % of channel 2's master area and 0.03 to 0.07 dB for 5 % of one stage (decks outside the project, tt). The phase, though, moves 1.9 to 4.0 degrees per stage for 5 % of area, through the junction capacitances. Three attempts on the bias (a shared master mirror, and every unit's current held against its area) left the spread as it was, so rx2_phase_match stays open with its records.
     - Row rx2_gain_match: 0.43 dB worst over 10 samples (run). Row rx2_phase_match: 18.9 degrees worst, 3 of 10 samples over 5, 0.01 degrees nominal at every corner (run, listed in signoff/pending). The attempts are recorded in doc/failures.md.
   * - RX2
     - serious
     - A fault that ties channel 2's collector coil to channel 1's decoupled node D3 keeps both channels alike, so the gain match reads 0 dB and the isolation still passes.
     - The planted fault ties channel 2's stage-3 collector coil to channel 1's collector node C3, not to D3, in the two-channel top level. Channel 2's third transistor then has an open collector and its gain collapses.
     - The fault tests/faults/ch2_collector_to_ch1.patch, caught by rx2_gain_match on the rx2_match bench (run, faults). Channel 2's S21 falls to -104 dB (``signoff sim`` on the patched schematic at tt).
   * - RX3
     - serious
     - With the clock gate's enable "en or not pd", a frame that wakes channel 2 alone would gate off the edge that ends it and leave channel 2 biased. If gs were loaded where pd1 falls, a frame waking channel 2 alone would keep the previous frame's gain step. A wake edge taken where a pd falls would let a channel wake in the middle of a frame.
     - lna_ctrl keeps a frame state of its own (asleep), and the gate's enable is en or not asleep or not the synchronised reset. The wake edge is the first edge at which en is registered high, whatever the channel requests, and ch1_en, ch2_en and gs_req are taken there alone.
     - Row ctrl_bench: the testbench runs frames that wake channel 1, channel 2, both and neither, channel 2 alone followed by en low, alternating channels and gs_req, and channel and gain-step requests changed inside a frame. Row rx2_function: channel 2 woken alone gives 27.3 dB with channel 1 asleep at -36.8 dB (run).
   * - RX4
     - moderate
     - An isolation row on an ideal ground passes with 30 dB or more to spare, while 0.5 pH of common ground leaves 21 dB and coil coupling of 0.1 pH 38 dB, which no bench models.
     - The row is judged on the ideal ground, as the plan sets it, and the bench prints the isolation against common LG. The datasheet states the ground and coil coupling that 40 dB needs (below 0.04 pH), and that the benches leave out coil coupling and the substrate.
     - The isolation against LG in the README and the datasheet (run), and the datasheet's limitations.
   * - RX5
     - serious
     - The low-gain wake-up with its tone costs some 17 to 33 min a corner, and the two-channel sp bench of 28 to 36 sweeps some 4 min a corner, which would break the CI time.
     - Both were timed. The low-gain wake-up takes 7 min 21 s at tt alone, as recorded for the gain step, and the two-channel sp bench (22 four-port sweeps with the feeds added) about 5 s a corner, since ngspice's .sp solves each point once for all four ports.
     - Bench times in the README's run-time table, and the CI time.
   * - RX6
     - moderate
     - No two-channel bench runs the logic with a tone, or a frame that wakes one channel while the other sleeps, and the two-channel sp bench runs the 1 nH feed alone, while 15.6 pF of decoupling moves the feed's resonance.
     - The bench rx2_function wakes channel 2 alone through the sequencer with a 79 GHz tone in both inputs, and rx2_sp runs every channel figure over feeds of 0, 100 pH and 1 nH. The low-gain P1dB, wake-up and power-down stay with the single channel, whose chain is the same.
     - Row rx2_function at tt (run) and the feeds in every rx2_sp row (run).
   * - RX7
     - moderate
     - The plan put a 1 % difference between the two references at 0.04 dB of gain, from a single stage's sensitivity, while all four stages move together.
     - Measured: 5 % of channel 2's master mirror moves the gain difference by 0.10 dB and the phase difference by 1.6 degrees, so 1 % of reference is about 0.02 dB and 0.3 degrees. The datasheet states it, and that the benches feed ideal references.
     - A deck outside the project at tt (doc/failures.md, phase match), and the datasheet's two-channel section.
   * - RX8
     - minor
     - Side by side in the same orientation, one channel's late stages would face the other's early stages, which needs less than 0.2 fF between them for 40 dB.
     - lna_core2 stacks the two cores vertically, channel 2 moved straight down, so grounded bypass plates face each other across a VSS guard strip that carries every metal to TopMetal1. Every net of channel 2 extracts with the same capacitance as its twin, and no net couples to the other channel.
     - Row core2_coupling, which replaced core2_current_match (LR3, ``signoff run signoff/lna_core2.toml``), and rx2_isolation on the extracted cell: 91.8 dB at tt, against 86.5 dB on the schematic (``signoff sim ... rx2_sp --schematic``).
   * - RX9
     - minor
     - The plan's figures disagreed in places: the even-mode tolerance was called twice the single chain's rather than half, the power-down at ff was given as 2.6 and 2.8 uA, and ready was missing from the ports.
     - The plan was corrected. The DC power of both channels is measured, supply and references, at 48.2 mW at tt.
     - Row rx2_power (run) and the plan's budget table.

Findings on the landed IP and the protection plan
-------------------------------------------------

The chain as landed with its second channel was run again outside the project (a plain ngspice deck of the extracted cells on the 1 nH feed, which reproduced the sign-off figures), and that run gave findings LR1 to LR4. The plan of the protection and the ratings then had its own review (RP1, RP2, RP5 and RP8 among the faults found in the first plan of this step), and one fresh reviewer read the specification and the revised plan (rostra-lna architecture, section "Protection and ratings") and nothing else, worked cases by hand and ran a DC deck of the kit's supply clamp. Its findings are PR1 to PR7. Figures marked "run" come from ``signoff run signoff/rostra_lna.toml`` (or ``rostra_lna_rx2.toml`` where said) with the drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LR1
     - serious
     - RFIN had no ESD path. With the chain unpowered and +2 kV or -2 kV HBM into RFIN against VSS, CIN was driven to about 3.2 kV and Q1's base-emitter to -64 and -87 V. With the protection removed, ``signoff sim ... esd_hbm_vss`` stops with 'timestep too small' in a Q1 unit 0.33 ns into the +2 kV discharge, with the pad at 88 V, and the planted fault (the coil on the chain side of CIN) drives CIN to 3.4 kV.
     - An 800 pH shunt coil LESD from RFIN to VSS on the pad side of CIN, in lna_input, so every channel has it. CIN is cut from 270 to 150 fF to restore the match across it.
     - Rows esd_hbm_vss and esd_hbm_rfin_pair at every corner (stress ratio 0.044 at every corner, run). The fault esd_protection_chain_side on esd_hbm_vss.
   * - LR2
     - moderate
     - Strong drive was held to no rating. At fast_cold in high gain a +5 dBm tone swung Q4's collector from 0.28 to 2.70 V against its emitter, and the open N2 switch's drain from -0.92 to +1.88 V. In low gain at +10 dBm the closed N2 switch's gate-source reached 1.72 V (1.65 V rating).
     - The N2 switch of lna_step is stacked (see Strong drive in the README), and the survival, recovery and supply-edge benches hold every device to its rating.
     - Rows survival and lowgain_survival (+10 and +5 dBm at fast_cold, run; the N2 stack's upper gate reads 1.653 V at +10 dBm in low gain), overload_recovery and lowgain_overload_recovery (41.4 and 41.1 ns, run), vce_edge_max at every corner (1.32 V at fast_cold, run), and ``make stress`` at tt and slow_hot (README, Strong drive and the supply edges).
   * - LR3
     - moderate
     - core2_current_match could not fail where LVS passes. The extraction carries capacitance only, so the extracted DC currents equal the schematic's, and the row read 0 % at every corner by construction.
     - The row is replaced by core2_coupling: the transmission at 79 GHz from each channel's stage-4 collector to each base of the other channel through the extracted lna_core2, every pin loaded by the impedance that its chain presents there, at most -60 dB.
     - Row core2_coupling (``signoff run signoff/lna_core2.toml``): -153 dB at every corner. The same bench with 1 fF from channel 1's C4 to channel 2's B1 reads -32.6 dB at tt, so the row sees a coupling drawing.
   * - LR4
     - minor
     - rx2_phase_match stood in signoff/pending with its three attempts, which a release does not accept.
     - The row carries ``out_of_reach`` with the three records (signoff/attempts/), and the datasheet gives the phase difference's spread over 100 samples, so that a receiver knows the calibration range it needs.
     - ``make yield``: sigma 7.25 degrees of the phase difference at tt, 42 of 100 samples over 5 degrees (commit 2444955). The pending row stays, because out_of_reach only lets an open row stand at a release.
   * - LR5
     - moderate
     - The first N2 stack (8 um over 32 um), which the strong-drive rows asked for, took 0.7 dB off the gain step at slow_hot (16.1 to 15.4 dB). Every row held, but ``make yield`` found 11 of 100 mismatch samples below 15 dB at slow_hot.
     - The stack is 10 um over 48 um, whose on-resistance (70 ohm at 79 GHz) is below the single switch's. Four stacks were compared on the extracted cell (Design failures, "The N2 stack and the gain step").
     - Rows gain_step and gain_step_mismatch (run), the low-gain rows lowgain_nf and lowgain_rejection, which the wider stack spends, and ``make yield`` (gain step at slow_hot).
   * - LR6
     - minor
     - The strong-drive rows run at fast_cold alone, as the corner with the largest swing in the last stages. Stage 1 is not held there: at tt and slow_hot, with less gain behind it, +10 dBm drives Q1's base-emitter 1.35 to 1.46 V in reverse, beyond BVEBO, where fast_cold reads 0.47 V.
     - None in the chain: the rating of RFIN is +5 dBm, which every corner holds in both modes, and the datasheet gives the +10 dBm figures at each corner.
     - ``make stress`` at tt and slow_hot (survival +5 dBm in high gain at both, and in low gain at slow_hot; worst peak over its rating at +5 dBm 0.94 there and 0.98 at fast_cold), and rows survival and lowgain_survival at fast_cold.
   * - LR7
     - minor
     - With the N2 stack the gs_switch bench that the README's main command runs failed: its low-gain span ran up to GS's half crossing, and the wider stack starts to open before it, so the span held the start of the next transition.
     - The span ends where GS leaves 95 % of its high level, and each GS state lasts 8 ns, since the tone now settles 1.9 ns after a rising edge (Design failures, "Gain-step switching time after the N2 stack").
     - ``tests/test_settling.py`` (a tone that moves once GS starts to fall), and the gs_switch bench in the README's ``make``.
   * - RP1
     - serious
     - HBM set-up. A 0 V source on VCC through its feed would clamp VCC to VSS perfectly, which the die does not. Sources on PD, FC and GS would tie them to the tester.
     - One supply pin grounded and every other pin floating. VCC joins VSS only through the kit's core supply pad sg13g2_IOPadVdd. PD, FC and GS are held by kit sg13g2_inv_1 cells on the chain's rails. The protection sits in lna_input, and RFIN1 into RFIN2 is a combination of its own. The HBM benches use the ladder coil.
     - Rows esd_hbm_vss, esd_hbm_vcc and esd_hbm_rfin_pair at every corner. esd_hbm_vcc is not met and carries ``out_of_reach`` (PR1).
   * - RP2
     - serious
     - CI time. Survival at several levels in both modes at every corner and a separate recovery run would add hours of CPU.
     - Survival and recovery in one run for each mode, at fast_cold in CI, the other corners in ``make stress``. Each new bench's CPU time is recorded.
     - The CPU table in the README (Run times): the new benches take 32.6 % of the single channel's sign-off run (ngspice CPU time in the CI run of commit 014e550), against the 20 % aimed at, after three recorded attempts (Design failures, "CPU time of the strong-drive benches"), and the CI time.
   * - RP5
     - serious
     - Cost budgets. A diode pair at the pad can spend 0.5 dB of gain and noise figure by itself, which with the later detector's 0.2 dB would break highgain_gain_typical.
     - The coil and the kit's diode pair were compared on the sp and noise benches at tt. The best diode pair costs 1.49 dB of S21 and 1.42 dB of NF, and 0.83 dB and 0.63 dB even with its own resonating coil. LESD costs 0.034 dB and 0.008 dB.
     - Rows highgain_gain_typical (26.77 dB) and highgain_nf_typical (4.22 dB), and the README's comparison.
   * - RP8
     - moderate
     - A DC VCE row cannot fail: every collector sits at VCC through its coil.
     - vce_edge_max: the peak VCE of any HBT from the power-down edge through the wake-up edge, on the 1 nH feed at each corner's supply.
     - Row vce_edge_max at every corner: 1.32 V at fast_cold and 1.21 V at tt (run).
   * - PR1
     - serious
     - With VCC grounded the discharge must cross the supply clamp. The reviewer's DC deck of the kit clamp passes 1.33 A only at 8.1 V, so every device between the rails sees several volts.
     - None in the chain: the clamp is the transceiver's, and nothing at the pad changes the clamp's voltage. Three attempts are recorded in doc/failures.md, and the datasheet states the clamp voltage that the RFIN-to-VCC rating needs.
     - Row esd_hbm_vcc, listed in signoff/pending with its figures (run). It carries ``out_of_reach`` with the three attempts' records in signoff/attempts/ (each run at fast_cold), so that it may stand open at a release.
   * - PR2
     - serious
     - The survival and recovery run with a tone on throughout costs tens of CPU minutes per mode.
     - One run per mode at fast_cold in CI with explicit steps and a saved node list, the other corners in ``make stress``. Looser tolerances were tried and take 6 to 7 % off the high-gain peaks, so the runs keep reltol 1e-4 and may take 90 minutes on a loaded machine.
     - The CPU table in the README: the high-gain run takes about 1500 s of CPU and the low-gain run about 1000 s at fast_cold. The budget is missed (RP2).
   * - PR3
     - moderate
     - The ladder coil has almost no DC resistance, so the HBM bench shows the pad at L dI/dt alone, and the kit has no pulse current rule for the coil's width. The reviewer also put the source's 10 to 90 % rise at 11 ns.
     - The width is given from the kit's electromigration rule (83 um of TopMetal2 for 1.33 A at 16 mA/um, SG13G2 Process Specification, section "Maximum Current Densities"), and the datasheet says that the kit has no pulse rule. By hand estimate, 1 ohm of metal would put the pad about 1.2 V above VSS, which CIN (15 V) stands, and which the bench does not show because the ladder coil has a milliohm at DC. The source's rise, computed for 100 pF, 1.5 kohm and 7.5 uH, is 8.6 ns from 10 to 90 %, inside JS-001's 2 to 10 ns.
     - Row esd_hbm_vss (CIN's peak is printed as the worst MIM voltage).
   * - PR4
     - moderate
     - An absolute maximum VCC of 1.4 V (BVCEO) leaves no room for the ringing at the power-down edge.
     - The absolute maximum VCC is taken from the supply-edge bench at fast_cold, the corner that rings most, with VCC raised: the largest VCE is 1.32 V at 1.26 V, 1.39 V at 1.32 V and 1.42 V at 1.35 V, so VCC is rated at 1.32 V.
     - Row vce_edge_max at every corner (1.32 V at fast_cold, run), and ``signoff sim signoff/rostra_lna.toml supply_edge --corner fast_cold --at vdd=1.26,1.30,1.32,1.35`` for the datasheet's absolute maximum ratings.
   * - PR5
     - moderate
     - The pad's capacitance is 8 fF in every bench, while an 80 um pad on TopMetal2 has about 25 fF.
     - The pad estimate is kept (a millimetre-wave pad is much smaller than the kit's 80 um bond pad), and LESD, which resonates with it, leaves S11 at -14.0 dB at fast_cold, 8 dB inside the limit.
     - Rows input_match and lowgain_s11 at every corner.
   * - PR6
     - minor
     - The budget's baselines disagreed (4.21, 4.3 and 4.5 dB for the noise figure at tt).
     - The baseline is the sign-off run before the protection, 26.807 dB and 4.214 dB at tt, measured with the same benches.
     - The README's before-and-after table.
   * - PR7
     - minor
     - The ports table still called RFIN DC-blocked, while LESD shorts it to VSS at DC.
     - The README, the datasheet and the plan say that RFIN is a DC short to VSS through LESD.
     - Documentation.

Findings on the overload detector plan
--------------------------------------

The plan of the overload detector and the automatic gain step had the review of the ratings step (RP2 to RP7 among the faults found in that first plan), and one fresh reviewer then read the specification and the revised plan (rostra-lna architecture, section "Overload detector and automatic gain step") and nothing else, and worked cases by hand. Its findings are DT1 to DT9. Figures marked "run" come from ``signoff run signoff/rostra_lna.toml`` with lna_detect and the other drawn cells extracted, and the cell's own figures from ``signoff run signoff/lna_detect.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RP2
     - serious
     - CI time. The detector's staircase, quiet and whole-circuit runs at every corner add tens of CPU minutes.
     - The trip and the response come from one run of the detect bench at each corner, with trapezoidal integration and KLU. The quiet frame and the automatic step run at fast_cold in CI and at tt and slow_hot in ``make detect``. Each new bench's CPU time is recorded.
     - The CPU table in the README (Run times).
   * - RP3
     - serious
     - A steady -25 dBm reflection compresses the high-gain chain, but in low gain its output lies some 25 dB below a single threshold, so the flag clears and the chain compresses one frame in five for ever.
     - GS selects a second threshold in the detector, lower by about the gain step, and the policy tries high gain only after HOLD_FRAMES quiet low-gain frames.
     - Row detect_trip_low at every corner (run), the cell's row cell_trip_low, and the testbench's steady overload over 12 frames (exactly one high-gain frame).
   * - RP4
     - serious
     - One flag and one decision for each channel let one overloaded channel step alone, which breaks the two channels' gain and phase match, and a channel asleep in alternate frames loses its flag.
     - One decision: the OR of the awake channels' flags drives gs1 and gs2 together. A sleeping channel neither sets, clears nor counts.
     - Testbench cases for one channel overloaded while the other is quiet, for overload in alternating frames and for a channel asleep (row ctrl_bench).
   * - RP5
     - serious
     - The protection's 0.5 dB and a detector's 0.2 dB would leave 26.11 dB against the 26.3 dB of highgain_gain_typical.
     - The protection spent 0.086 dB, and the detector's coupling and base load spend 0.099 dB of the least in-band S21 and 0.0002 dB of the noise figure at tt.
     - Rows highgain_gain_typical and highgain_nf_typical (run), and the README's before-and-after table.
   * - RP6
     - moderate
     - On the P1dB bench's levels the slow_hot P1dB is off the staircase, and 8 ns a level is shorter than a slow detector's settling.
     - One staircase for the P1dB and the trip at each corner, placed from the chain's own gain, reaching from at least 9 dB below to 3 dB above the P1dB (the post checks it), each level held for 2 ns against the detector's 0.11 ns, and a quarter-dB staircase across the step on which SAT rose.
     - Rows detect_trip, detect_trip_low and detect_response at every corner (run), and tests/test_detect.py.
   * - RP7
     - moderate
     - Flops on the gated clock miss a sat pulse shorter than a clock period and one in a frame's last cycle, and take wake-up transients as overload.
     - An asynchronous flag set while the channel is awake and ready, cleared at the wake edge, two synchroniser stages (the second is ovlk), and the clock gate open for three edges after the frame end.
     - Testbench cases for a 2 ns pulse, for sat in the last clock cycle, for sat after the frame end and for sat before ready (row ctrl_bench), and the planted fault hold_counts_flagged_frames.
   * - DT1
     - serious
     - The low threshold is a shift of about 1.2 mV against a square-law output of 2.7 mV at -25.5 dBm, while the kit's 10 % area sigma per npn13G2 unit puts about 3.7 mV of sigma between QD and QR. About a quarter of parts would hold SAT high with no input in low gain, and the automatic step would then stay in low gain for good.
     - None in this step: no sizing of the pair closes a 3.7 mV sigma against a 2.7 mV signal, and an offset cancelled during the wake-up, before ready, is the remedy. The weakness stands as a comment at the head of signoff/pending, and the datasheet says so.
     - ``make detect-mismatch`` (the cell bench over 20 samples at tt), and the 10 samples run on the extracted cell (Design failures, "Overload detector's low threshold over mismatch"): 4 samples with SAT high at -28.5 dBm and 3 with no trip up to -22.5 dBm.
   * - DT2
     - moderate
     - The high-gain allowance was worked from an output P1dB of +1 to +3 dBm. On the staircase slow_hot's output P1dB is -0.45 dBm, and a threshold at -0.4 dBm put slow_hot's trip 0.24 dB above its P1dB.
     - The high tap puts the threshold at about -2.1 dBm at RFOUT, inside the -2.75 to -0.43 dBm that the four corners leave (Design failures, "Overload detector: high threshold above slow_hot's output P1dB").
     - Row detect_trip at every corner (run), and the cell's row cell_trip, which holds the cell to that window.
   * - DT3
     - serious
     - A low-gain staircase that reaches only 9 dB below the high-gain P1dB cannot reach slow_hot's low trip, 13 dB below it, so the row could not be judged.
     - The low-gain staircase is placed about the level at which the chain's own low-gain gain puts the low threshold at RFOUT, 9 dB each way, and the post fails when SAT does not rise on it.
     - Row detect_trip_low at every corner (run), and tests/test_detect.py (a staircase on which SAT never rises fails).
   * - DT4
     - moderate
     - The staircase's 2 ns levels leave the bias less time than the P1dB bench's 8 ns, and SAT alone resolves the trip to the 1 dB step.
     - The P1dB is still taken on the staircase of the same run, because a row may not use another bench's figure. It reads 0.75 dB below the P1dB bench at tt (-24.56 against -23.81 dBm with the detector), which moves detect_trip toward its upper limit. The trip comes from a second staircase in quarter-dB steps across the 1 dB step on which SAT rose. A low-gain response row was not added: the cell bench gives 1.6 ns at tt from no RF to 3 dB above the low trip.
     - Rows detect_trip and detect_trip_low (run), ``signoff sim signoff/rostra_lna.toml p1db --corner tt`` for the comparison, and tests/test_detect.py (the fine staircase outside the coarse step fails).
   * - DT5
     - serious
     - The staircase, quiet and whole-circuit runs at every corner would cost about 60 to 70 CPU minutes, and the whole-circuit run alone about 30.
     - Trapezoidal integration with KLU on the staircases, the trip at every corner in one run each, the quiet frame and the automatic step at fast_cold alone in CI, the echo gated with the frames, and ``make detect`` for tt and slow_hot.
     - The CPU table in the README (Run times).
   * - DT6
     - moderate
     - With en low for one or two clocks between frames, the next wake edge comes before the ended frame's flag is registered, so a steady echo compresses a second high-gain frame.
     - en must stay low for at least four clocks between frames (rtl/README.md and the datasheet), so that the decision has taken the flags at the third edge after the frame end.
     - The testbench's case with a two-clock gap, which pins the documented behaviour (row ctrl_bench).
   * - DT7
     - moderate
     - Two detectors and the larger sequencer leave the two channels' power-down row with less than 1 uA of margin.
     - The sequencer's registers were cut (ovlk is the second synchroniser stage, only outputs are buffered), and the detector's power-down leakage was cut after the first cell drew 0.22 uA (Design failures, "Power-down current with the overload flags and two detectors").
     - Rows powerdown_current, lowgain_powerdown_current and rx2_powerdown (run): 5.19 uA with the first detector, 4.96 uA with the thick-oxide header, against 5 uA (``signoff sim signoff/rostra_lna_rx2.toml rx2_powerdown --corner fast_cold``).
   * - DT8
     - minor
     - A 50 ohm source into the high-impedance tap alone puts twice the load voltage on the detector, 6 dB of error in the cell's trips.
     - The cell bench feeds the detector through 50 ohm into a 50 ohm load, so the available power is the power at RFOUT.
     - Rows cell_trip and cell_trip_low of signoff/lna_detect.toml.
   * - DT9
     - minor
     - The plan did not say when a flag is disarmed, ran no quiet frame through the wake edge, and planned no fault.
     - A flag is armed by satk and not pdk and ready, so it is disarmed at the frame-end edge. detect_quiet runs a frame from the wake edge in both modes. The policy fault hold_counts_flagged_frames is planted, and in the drawn detector cell the high-gain tap resistor drawn at a stale length (detect_high_tap_long). A slip of the threshold select itself was tried first, but it moves a trip off the cell bench's staircase, where the row gives no value rather than a miss, so signoff does not count it as caught.
     - Rows detect_quiet (run) and ctrl_bench, and the [[fault]] entries in signoff/rostra_lna.toml and signoff/lna_detect.toml.

Findings on the built detector
------------------------------

A read of the built detector's benches against the rule that a transient that stops early has failed gave finding BD1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - BD1
     - moderate
     - The cell bench's measurement judged every level held in its file and never asked whether the staircase reached its stop time, so a run that stopped early (timestep too small) after SAT rose would have given a trip from the part that ran. The chain's detect, detect_quiet and auto_function benches already refused such a run.
     - benches/detect_cell.sp writes a mode's staircase only when its run reached its stop time, and says so otherwise, so the row has no value.
     - A copy of the deck's run at tt with each staircase cut to 20 ns, run by ngspice in a scratch folder: it wrote no staircase and the measurement stopped with "file not found". ``signoff sim signoff/lna_detect.toml cell --corner tt`` with the change: -1.62 and -25.14 dBm, as before.

Findings on the plan with the clock hold
----------------------------------------

The kit cells' own layout raised the power-down current over its limit (PD1). The plan then put an OR gate in front of the clock gate, and one fresh reviewer read the specification and that plan (rostra-lna architecture, doc/architecture.md) and nothing else, and worked cases on a sequencer of its own (14 flip-flops) through the stock flow, OpenSTA, Icarus and ngspice decks of the kit's cells. Its findings are CH1 to CH4. Figures marked "run" come from ``signoff sim`` of the named bench at fast_cold, on the routed sequencer with the clock hold.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PD1
     - moderate
     - Kit cells with their layout capacitance and routed wires: power-down 5.05 to 5.19 uA at ff, 125 C.
     - An OR gate holds the clock gate's input while asleep.
     - Rows powerdown_current, lowgain_powerdown_current, rx2_powerdown: 3.52, 3.54, 3.63 uA (CI, d188821).
   * - CH1
     - moderate
     - The OR gate's enable input closes a timing loop through the registers that drive the enable. OpenSTA broke it inside the enable logic (at _084_ and _085_ of the first routed netlist), so no path from the frame, tail or reset registers to the clock gate's GATE pin or to the OR gate was timed, and the reports gave no warning.
     - The sign-off timing script moves the enable net to a probe buffer with the OR gate's B input held low, and holds the enable's arrival between 0.05 ns and half a period less 0.2 ns after each rising edge of clk. rostra_lna/flow.py fails when OpenSTA reports a broken loop.
     - Rows flow_setup_slack and flow_hold_slack: 0.906 ns (en through its hold delay, the enable and the OR gate's delay cell) and 0.105 ns, with no broken loop in the bench's log (``signoff sim signoff/rostra_lna.toml flow``). tests/test_flow.py, test_broken_loop_fails.
   * - CH2
     - moderate
     - A glitch of en while clk is low opens the OR gate and closes it again. When the OR gate's input falls before the clock gate's latch has taken the low enable, held_clk rises with the latch still open and every register gets an extra edge, which can start a frame.
     - en must settle within 2 ns after each rising edge and stay still until the next, with no glitch while clk is low (the SDC's input delays, now in the port tables). The OR gate's input comes from the enable through an instantiated inverter and delay cell (hold_invert, hold_delay), so a falling enable reaches the latch about 0.6 ns first at the slow corner.
     - A scratch deck of the routed netlist with its cells extracted, en pulsed high for 1 ns and then 0.3 ns inside two low phases of clk, at tt, slow_hot and fast_cold: gated_clk falls once at the first pulse and has no rising edge after it, and pd1 stays high (``signoff sim`` of a scratch configuration, commit 3766816).
   * - CH3
     - moderate
     - While rst_n is held low, the enable keeps the clock gate open, so the tree and every register run at 100 MHz.
     - None in the circuit, because the reset is not the power-down state and the flip-flops' reset acts by level. The datasheet says that rst_n must be high in power-down and gives the current with it low.
     - A copy of the powerdown bench with rst_n held low: 86.7 uA at ff, 125 C and 1.26 V (``signoff sim`` of a scratch configuration at commit 3766816).
   * - CH4
     - minor
     - The plan's power-down budget rows still gave 3.4 uA at ff and "most of it the clock gate's own clock inverters", and named the corner fast_cold for a row run at 125 C.
     - The budget rows give the figures with the clock hold and name ff at 125 C and 1.26 V.
     - Rows powerdown_current and rx2_powerdown (run).

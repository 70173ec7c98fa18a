Design review
=============

The plan was reviewed twice before design work, and once more after the architecture changed. Every finding is listed here with the test or run that covers it. Figures name the command that made them. "Run at tt" figures come from ``signoff run signoff/rostra_lna.toml`` (its table is ``build/signoff/rostra_lna/spec/table.md``) unless another command is named.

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
     - Each unit runs at about 1.2 mA, where the kit model's gain at 80 GHz is within 0.5 dB of its peak, and each stage has four units. The chain has 32.5 dB at typical.
     - Rows gain and gain_mismatch at every corner. ``make slow-hot`` gives S21 of 22.5 dB at slow_hot. The voltage gains at 79 GHz between interstage nodes are 12.4, 1.1, 2.2, 0.5 (resonator section) and 7.1 dB for stages 1, 2, 3, the resonator and stage 4 there, against 13.8, 4.9, 5.0, -0.5 and 9.5 dB at tt (``signoff sim signoff/rostra_lna.toml sp --corner tt``).
   * - DR2
     - serious
     - With RS = 100 ohm the resonator discriminates 0.15 dB between 55 and 79 GHz, while each transistor has 1.5 to 3.8 dB more gain at 55 GHz.
     - The interstage networks are high-pass pi sections and the resonator sits in a high-pass T between two series caps. RS is chosen from a chain sweep.
     - Rows rejection and rejection_mismatch: 29.4 dB at tt, 24.4 dB at slow_hot, and at least 27.2 dB in the mismatch samples. ``make rs-sweep`` runs the chain at typical for RS from 3 to 448 ohm. Least in-band S21 rises from 31.2 to 32.6 dB and rejection from 30.4 to 32.2 dB up to 225 ohm, and both change little beyond. With LF set for a 55 GHz resonance the trend is the same, so the high-pass sections carry the rejection, and RS is 224 ohm of rppd.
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
     - Row noise_figure at every corner: 4.22 dB at tt and 6.20 dB at slow_hot (``make slow-hot``).
   * - DR6
     - moderate
     - A first-entry measurement reports a collector current that overshoots through its band as settled.
     - wake_ns is the last exit of any current from its 2 % band.
     - ``tests/test_settling.py``: an RC step settles in 3.91 tau, an overshooting step is judged at its last exit, and two currents are given in both orders. Row wakeup.
   * - DR7
     - moderate
     - A 10 mV step across RB with tau of 8 ns and the thermal tail reach 84 ns at slow_cold.
     - RBk CBk is at most 0.9 ns and the step about 6 mV.
     - Row wakeup at every corner: 50.8 ns at slow_cold and 51.4 ns at slow_hot, the worst.
   * - DR8
     - moderate
     - IREF feeds every base, QM runs cooler than the stage units, and stages of fractional unit counts cannot be built.
     - M = 2, whole units, and RBk plus each stage's stabilising rppd equal to 600 ohm with 2 RBM = 4 x 600 ohm.
     - The wakeup bench prints each collector current: 4.58, 4.87, 4.89 and 4.73 mA at tt against 4.8 mA. Row dc_power (25.0 mW) and gain_mismatch (least 32.3 dB).
   * - DR9
     - serious
     - A free-running clock into about seven flip-flops draws about 21 uA in power-down, which d_cosim does not show.
     - The sequencer's clock passes the kit clock gate sg13g2_lgcp_1, closed in power-down.
     - Row powerdown_current at 125 C and 1.26 V: the gate cell and both buffers at transistor level draw 1.30 uA at tt and 1.43 uA at fast_cold. The routed netlist's flip-flops are not in the bench yet (pending, ctrl_flow).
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
     - Project rows stage1_stability_k to stage4_stability_delta. The least stage k is 1.15 (stage 1, fast_cold). Project row function_spur holds the largest output tone away from 79 GHz under -15 dBc. It is the second harmonic at every corner, -27.0 dBc at worst (fast_cold).
   * - DR13
     - moderate
     - Bypass caps sized up to the tau limit (about 70 pF) take 40 ns to charge from IREF at slow_cold.
     - CB1 to CB4 are 1.95 pF and CM 3.8 pF, about 5 ns of charge.
     - The wakeup bench prints charge_ns, the time from the enable edge until the master node is within 2 % of its final value: 13.4 ns at tt, which holds the 9.5 ns wait for the first clock edge.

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
     - Each final current is the DC operating point of a twin chain held awake (PD and FC low) at the same corner. The run lasts 200 ns after the enable edge and fails if the last sample is outside the band.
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
     - None yet. The wakeup bench is run at the corners only, where the twin is exact. A mismatch run of wakeup must take its final values from the same chain.
     - Pending (wakeup_mismatch). No locked row runs wakeup with mismatch.
   * - R2
     - serious (size estimated)
     - Gear integration at a 0.8 ps step shifts and damps every tuned section at 79 GHz, so the function bench could read several dB low and hide an oscillation above 100 GHz.
     - The function bench caps its step at 5 ps and lets the error control resolve the tone, which it does in steps of about 0.2 ps. Stability above 100 GHz is held by the per-stage k rows from the S-parameter bench, which has no time step.
     - At tt the function bench reads 32.85 dB against 33.01 dB for S21 at 79 GHz from the sp bench with the same coil, 0.16 dB low. The P1dB bench, with gear at a fixed 0.8 ps cap, reads 32.44 dB at its lowest level, 0.57 dB low, and takes its 1 dB point against that level.
   * - R3
     - moderate
     - cap_cmim has no plate inductance. The kit's cap_rfcmim gives a 1.97 pF bypass cap about +j11 ohm at 79 GHz, and the resonator's CF acts as about 149 fF.
     - Every cap of the top level is an lna_mim, with its plate and feed inductance and 0.5 ohm of feed resistance as explicit parasitics. Each bypass cap in lna_core is eight 12.7 um plates in parallel, and the chain was tuned again.
     - ``make rfcmim-run`` adds the inductance to every plate in lna_core as well. With the ladder coil the chain keeps 32.7 dB of least in-band S21, 28.4 dB of rejection and k of 14.6, against 32.6, 29.4 and 15.5 without. The first run of the original tuning with every plate's inductance gave k of 0.45 and -7.4 dB of rejection (see the design failures).
   * - R4
     - moderate
     - The power-down bench runs the clock gate and buffers at transistor level, but the flip-flops only as RTL, which leaves an estimated 0.8 to 1.0 uA uncounted.
     - The routed netlist of lna_ctrl goes into the power-down bench once the flow is built.
     - Pending (ctrl_flow). The measured 1.43 uA at fast_cold leaves 3.6 uA of the 5 uA limit.
   * - R5
     - minor
     - An input P1dB of -25 dBm at 32 dB of gain needs +6 dBm out of stage 4, which 4.8 mA cannot swing.
     - None. The row is a stretch row.
     - Row input_p1db: -29.2 dBm at tt, printed as a missed stretch row.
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

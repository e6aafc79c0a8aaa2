Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the specification's rows
and the architecture's budgets. Every finding below changed the plan, and none eased a limit. The table gives
the failing case, its severity, the fix, and the test or run that covers it. A second reading of the plan
added cases S1 to S5 after the first circuits existed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Sixteen back-to-back dumps with no current move vint by 16 Q/Cf, far past the OTA's swing, so Q read
       two to four times low.
     - fatal
     - Q is measured from sixteen current stretches worth about one packet, each followed by one forced dump,
       with vint read just before each rising edge.
     - The packet measurement of every command bench prints vint's extremes and gives no figure outside
       vth +/- (Q/Cf + 0.1 V), and prints the charge drawn from vref per packet, which must agree with Q
       within 2%. tests/test_packet.py checks the arithmetic on synthetic steps.
   * - R2
     - A PMOS drain on the summing node in an n-well at vdd leaks several pA at ff_hot, and gmin across that
       junction alone gives 2 pA.
     - fatal
     - Every junction on the summing node sits at zero bias while the dump switch is off.
     - leak at ff_hot, and one run outside CI with gmin at 1e-15 that must move leak_pa by less than 0.1 pA.
   * - R3
     - A guard released in every clock pumps its turn-off charge out of the summing node, up to 100 pA.
     - fatal
     - guard and dump move only in clocks whose dump enable is 1.
     - leak at ff_hot over 1,000 running clocks, and the phases deck, which counts guard or dump edges in
       idle clocks. A planted fault that releases guard in idle clocks is not built yet.
   * - R4
     - The integrator has no DC operating point, so Tian's method measured a clipped stage.
     - fatal
     - The ota_pm deck alone adds a bench servo from vint to the summing node whose pole lies far below
       crossover.
     - ota_pm prints vint at the operating point in both switch states and gives no figure unless it is within
       50 mV of vth. tests/test_loopgain.py checks the margin code on a two-pole network.
   * - R5
     - A beta multiplier stuck at zero current settles at once and passed the start-up row.
     - serious
     - settle_us is given only if the current at 200 us is within 10% of the started operating point, found
       with a nodeset at the same corner.
     - startup at every corner. A planted fault that disconnects the start-up device is not built yet.
   * - R6
     - At ss_cold a regular transmission gate cannot recharge the packet to vref within the phase, so Q
       depends on the idle clocks before it.
     - serious
     - The phi1 gate is built of low-threshold devices sized to settle within 0.01% at ss_cold.
     - Q after one and after eight idle clocks at ss_cold is later work and stands in signoff/pending.
   * - R7
     - A window that starts anywhere in the loop interval lets the count miss I N T/Q by up to 1.4.
     - serious
     - Q is measured at each conversion current, and vint is preset to the centre of the loop interval.
     - convert and inl print x at both ends and count - N a for every current.
   * - R8
     - After over-range, a stopped clock or a held reset, the photodiode holds about 8 packets that the
       residue cannot see.
     - serious
     - The control holds off a frame start until the first decision of 0 and raises over.
     - Not built yet: the frame control, its logic bench cases and the 80 nA to 45 nA step stand in
       signoff/pending.
   * - R9
     - CPU time was budgeted per run, not per bench, and the inl jobs alone filled the CI budget.
     - serious
     - A 20-clock run was timed first, the logic in transistor runs is the phase generator and two registers,
       and the five currents of an inl job run as parallel one-thread processes.
     - .ci/run prints the slowest bench and the total time of each signoff run. The timings are in
       doc/notes/cpu-time.md.
   * - R10
     - The finite-gain error of Q over the vint range is 0.07%, not 0.03%.
     - minor
     - The budget reads 0.07%. It is nearly linear in vint, so its INL stays under 0.01% of full scale.
     - inl at every corner.
   * - R11
     - At ss_cold a regular NMOS comparator pair has no headroom at the bottom of the vint range.
     - serious
     - The comparator's input pair is nfet_01v8_lvt.
     - The comparator deck, at tt and ss_cold, at input common modes of vth - 0.34 V and vth + 0.34 V,
       recorded in doc/notes/comparator-bench.md.

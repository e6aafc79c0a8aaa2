Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the specification's rows
and the architecture's budgets. Every finding below changed the plan, and none eased a limit. The table gives
the failing case, its severity, the fix, and the test or run that covers it. A second reading of the plan
added cases S1 to S5, which are listed after the first table.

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
     - leak at ff_hot, on the extracted core, whose only junctions on sum are the nmos of the dump switch and
       of the start-up clamp, as in the schematic (doc/layout.md), and one run outside CI with gmin at 1e-15, which moved leak_pa by
       0.00006 pA against the 0.1 pA allowed (doc/notes/leak-gmin.md).
   * - R3
     - A guard released in every clock pumps its turn-off charge out of the summing node, up to 100 pA.
     - fatal
     - guard and dump move only in clocks whose dump enable is 1.
     - leak at ff_hot over 1,000 running clocks, and the idle_moves row of the phases deck, which counts
       idle clocks in which guard or dump moved, at every corner. The planted fault
       tests/faults/guard_idle.patch feeds the guard gate from the inverted clock, so guard opens in every
       clock. It failed leak before the two-plate packet (7.10 pA at ff_hot in `signoff sim ... leak --corner
       ff_hot` on a patched copy of commit 944f984). With the two-plate packet b carries the packet's MIM, and
       leak reads 0.109 pA with the fault (CI run of commit 4142d87), so that entry stands as a listed miss in
       signoff/pending, and a second entry of the same patch fails idle_moves (6 clocks at tt on a patched
       copy).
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
     - startup at every corner, and the planted fault tests/faults/startup_disconnected.patch (the start-up
       device's drain on a misspelt net), which must fail that row; the row gives no figure at any corner.
   * - R6
     - At ss_cold a regular transmission gate cannot recharge the packet to vref within the phase, so Q
       depends on the idle clocks before it.
     - serious
     - The phi1 gate is built of low-threshold devices sized to settle within 0.01% at ss_cold.
     - The recharge deck reads the packet's top plate just before each dump of a 24-clock conversion at 45 nA
       and compares the dumps that follow a dump, where the plate started from 0 V, with those that follow an
       idle clock. Its row allows 100 ppm at every corner.
   * - R7
     - A window that starts anywhere in the loop interval lets the count miss I N T/Q by up to 1.4.
     - serious
     - vint is preset to the centre of the loop interval. Q was first measured at each conversion current. It
       is now measured once a bench run, at 20 nA, and serves every current of that bench, which is the
       specification's rule (Q from the packet bench), so a Q that moves with the current shows in count_err.
     - convert and inl print x at both ends and count - N a for every current, and count_err with the one Q.
   * - R8
     - After over-range, a stopped clock or a held reset, the photodiode holds about 8 packets that the
       residue cannot see.
     - serious
     - The control holds off a frame start until the first decision of 0 and raises over.
     - Logic bench cases after_reset, clock_stop_20na, restart_45na and light_step, and the step bench (80 nA
       for 50 clocks, then a 256-clock frame at 45 nA started at the step) on the whole circuit at tt and
       ss_cold, run outside CI (doc/notes/frame-control.md).
   * - R9
     - CPU time was budgeted per run, not per bench, and the inl jobs alone filled the CI budget.
     - serious
     - A 20-clock run was timed first, the logic in transistor runs is the phase generator and two registers,
       and the five currents of an inl job run as parallel one-thread processes.
     - .ci/run prints the CPU of every bench and the wall and CPU totals of each signoff run (see R17).
   * - R10
     - The finite-gain error of Q over the vint range is 0.07%, not 0.03%.
     - minor
     - The budget reads 0.07%. It is nearly linear in vint, so its INL stays under 0.01% of full scale.
     - inl at every corner.
   * - R11
     - At ss_cold a regular NMOS comparator pair has no headroom at the bottom of the vint range.
     - serious
     - The comparator's input pair is nfet_01v8_lvt.
     - The comparator deck at input common modes of vth - 0.34 V and vth + 0.34 V, held by the rows
       comparator_delay, hysteresis_low and hysteresis_high at every corner.

Second reading
--------------

A second reading of the plan found five cases in the conversion control and the flow. All five held for the
plan as written. Each fix below is built into rtl/ctrl_frame.sv or the flow bench, and each case is a case of
the logic bench or a figure of the flow bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A steady 100 nA makes every decision 1, so a hold-off that waits for the first 0 never ends, and
       firmware waiting for done hangs in exactly the case that over must report.
     - serious
     - The hold-off lasts at most 256 clocks of ones (64 was found too short in range, R15). The frame then
       runs anyway with over set, so done always follows a start.
     - Logic bench case steady_100na: the hold-off ends after exactly 256 clocks, and done follows with
       over set.
   * - S2
     - After power-up or a long dark period at 85 C, vint starts near 0 V, the first decision is 0 and the
       frame starts at once. The first 4.4 packets are never counted, and 45 pA over 100 ms reads 5.9% low.
     - serious
     - A start waits for a decision of 1 followed by a 0. If no 1 comes within 40,000 clocks, the frame
       starts anyway, so dark frames still run.
     - Logic bench cases power_up (vint from 0 V), after_reset and long_dark_85c (6,210 clocks of hold-off),
       each with its first count within 1 of I N T/Q, and dark_timeout (exactly 40,000 clocks, dark set).
   * - S3
     - The control has no second clock, so it cannot see that clk stopped between frames. After a stop at
       20 nA the photodiode holds about 13 packets, the frame starts at once, and a 256-clock frame reads
       about 9% high with over low.
     - serious
     - The hold-off applies to every start that does not directly follow a running frame. In range it costs
       only a few clocks and needs no detection of a stopped clock.
     - Logic bench case clock_stop_20na: the clock stops long enough for vint to rail and the photodiode to
       conduct forward, and the first frame after the restart counts 69 against 68.91.
   * - S4
     - The shipped logic is the netlist from the OpenROAD flow, not the Yosys netlist that the transistor
       benches simulate. A flow that resizes the delay cells or delays guard more than dump lets guard and
       dump conduct together, and setup and hold slack do not show it.
     - serious
     - The flow bench times the phi1, dump and guard edges on the routed netlist with parasitics at both
       corners, and gives no slack figure if their order is wrong or a gap is under 2 ns.
     - The flow bench prints each gap at the slow and fast corners, with slack rows flow_setup and flow_hold
       that give no figure when a gap is under 2 ns. The phases deck times the same edges on the Yosys
       netlist.
   * - S5
     - No output marks the counted clocks, and the plan does not say whether the clock that samples start is
       counted. A start reading one clock off at 45 nA moves a 256-clock result by up to 0.39% of full scale.
     - serious
     - An output is high for exactly the counted clocks, and vint is read at a fixed delay after its rising
       and falling edges, before clk falls.
     - Logic bench case counting_window (counting high for exactly 37 clocks of a 37-clock frame), and the
       convert bench, which reads vint 100 ns after counting rises and after done rises.


Second review
-------------

The frame rules and the CPU budget were reviewed again after the first circuit ran. R12 to R16 concern the
frame control, built in rtl/ctrl_frame.sv. R17 was measured on the first circuit and R18 found in a
conversion with slow clock edges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Back-to-back light and dark frames at 11 pA keep counting high for 200,000 clocks, so vint can be read
       only at the two outer ends and the light frame reads 18 or 19 packets for 18.3.
     - serious
     - done pulses for one clock after every frame's last counted clock, and vint is read at the same delay
       after counting rises and after done rises, so one reading ends one frame and starts the next.
     - Logic bench case back_to_back (three frames, three done pulses, four vint readings), and the model
       bench's light and dark frames, read that way for read_45pa and read_11pa.
   * - R13
     - A 100 ms dark frame at 85 C that starts at the bottom of the loop interval drifts 0.28 V below vth,
       past the vint range, and a dark frame after done waits 40 ms for a 1.
     - serious
     - The vint range reaches vth - Q/Cf - 0.25 V at 85 C, the dark frame runs back to back with its light
       frame, and a frame that began on the dark time-out is flagged by dark.
     - The model bench prints the margin of vint over the dark frame to the range where the OTA gain was taken
       (row model_dark_range), and the logic bench's dark_timeout case checks dark.
   * - R14
     - A frame started after reset in the leak bench would wait 40,000 clocks for a 1.
     - serious
     - The inl and leak benches tally dump pulses over their own windows. The convert bench will run one real
       frame from the centre preset.
     - inl and leak tally dumps. convert runs one frame of ctrl_frame in Icarus through d_cosim and prints
       dump_tally beside count, and gives no figure when they differ.
   * - R15
     - After a stopped clock at 45 nA and ff_hot, recovery takes 61 to 73 clocks, so a 64-clock over time-out
       flags a frame in range.
     - serious
     - The hold-off's over time-out is 256 clocks.
     - Logic bench case restart_45na, at the packet of ff_hot and 85 C, which ends with over low.
   * - R16
     - 20-clock frames under a steady 80 nA hold 20 ones each, so only the first is flagged, and a frame after
       light above full scale ends is not flagged.
     - serious
     - The run counter carries across frame boundaries and clears only on a 0 or a reset.
     - Logic bench cases short_frames_80na (every 20-clock frame flagged) and light_step (the frame after the
       light ends is flagged), and the planted fault tests/faults/logic_run_cleared.patch, which clears the
       run counter at each frame start and must fail logic_bench.
   * - R17
     - The first circuit took 7.4 CPU-minutes a 256-clock run and 105 minutes of CI, more on a busier machine.
     - serious
     - One packet measurement a bench run, a delay line that switches only in dump clocks, trapezoidal steps
       at trtol=1, repeated units as one kit device with m and mult, and no more simulations at once than
       cores, the longest bench first.
     - `make test` prints the CPU of every bench and of each signoff run. doc/notes/cpu-time.md holds the
       breakdown of a 20-clock run and the CI run. What is still over budget stands in the cpu_time row.
   * - R18
     - With 5 ns clock edges and a 40/60 duty cycle, a coarse step let a change of cmp in the high phase race
       through the decision register at the falling edge, and a packet was dumped a clock early.
     - serious
     - The decision register and the dump request run on a clock three delay cells late, the request depends
       on the enable alone, and the bench clock carries a knot every 0.5 ns along its edges.
     - The rows time_step_dumps and time_step_vint at every corner: eight clocks with forced decisions at
       clock edges of 1 ns and 5 ns and duty cycles of 40% and 60%, against a run with chgtol=1e-16 and a
       1 ns step. The phases deck was also run with a 0.05 ns step and gave the same gaps within 0.001 ns.


Review of the built design and of the revised plan
--------------------------------------------------

R19 to R30 come from a review of the built design at commit c3eff89, and R31 to R35 from a review of the revised
plan (packet switching, low-light range, new budgets). R19 to R25, R27 to R29, R31 and R32 are repaired, with
the rows of R25 and R32 that still miss in signoff/pending under their own keys. R26, R30 and R33 to R35 belong
to later work and stand in signoff/pending under their IDs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - At ss_cold the supply dips to 0 V for 5 us from the running state. vth holds 0.49 V on its capacitor, the
       start-up device (gated by vcp, sourced on vth) never turns on, and the reference is 14 pA at 300 us.
     - fatal
     - The kick device is gated by a node that four long always-on pmos devices pull up and a copy of the
       reference pulls down, so no node with memory decides whether it turns on.
     - startup at every corner from a 10 us ramp and after dips to 0 V of 1 us and 10 us, with the core and the
       comparator as load, giving no figure unless each final value is within 10% of the operating point. The
       old start-up took 84.5 us after the 1 us dip at ss_cold in that deck. The same deck at the five
       crossings, and the planted fault startup_disconnected on the new kick device (doc/notes/bias-startup.md).
   * - R20
     - With the dump enable register's reset removed, the reset test and the logic bench still read 0, because
       the test reported after two clock edges.
     - serious
     - The reset test reports during reset before any clock edge, with the clock stopped low and high and cmp,
       start and frame unknown, again after a dump clock and after a frame.
     - logic_reset, and the planted fault enable_no_reset, which gives 3 unknown bits (dump, dump_b and guard
       with the clock stopped low) and must fail logic_reset.
   * - R21
     - With over_seen left out of the reset and the release, over is unknown at done and all 18 cases pass,
       because the records were two-state.
     - serious
     - Four-state records compared with ===, and every output checked for unknowns at both clock edges after
       reset.
     - logic_bench. The same slip on a patched copy gave 15 failures and 2 unknown bits in the reset test
       (doc/notes/frame-control.md).
   * - R22
     - Whole counts of one 256-clock frame could not see a packet 1.2% off, and the comparator's offset never
       reached the model.
     - serious
     - The model takes the comparator's trip-point centre, and the readings (count + residue) of the same
       frame are compared, with x at both ends on both sides.
     - Project row model_reading at every corner, at most 0.05 packet. With the drawn single-plate packet it
       missed by 0.12 to 0.15 packet (R25, doc/notes/model.md). With the two-plate packet it reads 0.046 (tt),
       0.045 (ss_cold) and 0.060 (ff_hot), and the miss at ff_hot stands in signoff/pending with its cause
       (doc/notes/reading-gain.md).
   * - R23
     - The model's hot leakage was a 60 us slope with the clock stopped, which cannot see a fault that acts in
       idle clocks.
     - serious
     - The model's leakage is a dark reading of the whole circuit with the clock running, 300 clocks at the
       same corner and temperature, with the static slope printed beside it.
     - The model bench prints both. Before the two-plate packet, guard_idle moved the model's leakage from
       0.13 pA to 7.90 pA out of the node, but the dark frame subtracts a leak of that sign, so read_45pa stayed
       at 0.0028% and a guard_idle entry on read_45pa is not planted (signoff/pending, doc/notes/model.md), and
       guard_source_vref failed read_45pa (5.68% on a patched copy). With the two-plate packet the packet
       measurement refuses guard_source_vref's packet, so the model bench gives no value and that entry is a
       listed miss in signoff/pending, with no circuit fault that moves a model figure.
   * - R24
     - The count rows were met from a centre preset, and the product's frame at 0.5 nA and ff_hot counted 1 for
       1.960.
     - serious
     - The model counts the product's frame at the five currents at every corner, and the logic bench's
       parameters come from recorded model-bench runs.
     - Project row model_frame_count at every corner (0.960 at 0.5 nA and ff_hot), transistor frames at 0.5 nA
       and 45 nA at ss_cold and ff_hot outside CI (benches/frames.py, doc/notes/model.md), and
       tests/cases/model_parameters.toml.
   * - R25
     - The packet read 74.3 fC extracted against 60 fC, because the top plate's wiring came with it, and part
       of that charge reached the summing node after vint was read.
     - serious
     - A packet whose summing-side plate stays at 0 V, t's wiring clear of the summing node, and the step taken
       across the recharge.
     - The two-plate packet (spice/packet.spice): b is held at 0 V by guard or dump, each t by phi1 and its drive
       transmission gate, and the packet measurement reads each step 100 ns after the rising edge, after t has
       returned to vss. Rows packet_q and packet_q_low at tt on the extracted core, t_coupling in
       signoff/core.toml, and reading_error, which misses (signoff/pending, doc/notes/reading-gain.md).
       model_reading is met at tt.
   * - R26
     - Mismatch and temperature moved the comparator's hysteresis over most of its band.
     - serious
     - A slice current that tracks the input pair's.
     - With later work (signoff/pending R26).
   * - R27
     - The OTA's random offset, about 1.5 mV sigma by estimate, set the hot leakage, and nothing budgeted it.
     - serious
     - A random-offset budget of 0.6 mV sigma. The terms were worked out and sampled: 1.95 mV sigma, from the
       folding sinks (1.18 mV), the input pair (1.08 mV) and the top mirror (0.96 mV).
     - Project row leak_mismatch at ff_hot: the dark reading of 8 fixed-seed samples, judged at the mean + 3
       sigma against 0.25 V of dark-frame drift. It reads 0.625 V and stands in signoff/pending until the
       devices are resized (doc/notes/integrator-ota.md).
   * - R28
     - The registers changed state off their clock edges in single time points, 19 times in 209 clocks.
     - serious
     - The registers, delay lines and other gates run as event models with delays measured on the kit cells in
       the same bench run, while the gates that drive the switches stay kit cells. power.sp keeps every cell a
       transistor at chgtol=1e-16 and a 1 ns step.
     - Every whole-circuit run checks the register outputs against their clocks and gives no figure on a change
       away from an edge. Rows event_logic_dumps and event_logic_vint at every corner against a closed loop
       with every cell a transistor at tight settings (doc/notes/register-flip.md).
   * - R29
     - CI took 35 to 41 minutes and 260 CPU-minutes, which would not land on 2 cores.
     - serious
     - The event form of the logic, a 50 ns step, a 300-clock dark reading, and planted faults on short
       benches.
     - .ci/run prints its total. doc/notes/cpu-time.md gives the breakdown bench by bench.
   * - R30
     - The 45 pA and 11 pA readings came from a noiseless model.
     - serious
     - Noise parameters from .noise runs, seeded noise in the model.
     - With later work (signoff/pending R30).
   * - R31
     - With b at 0 V, vref supplies the packet and t's own capacitance, so the 2% check against vref would
       refuse every packet.
     - serious
     - The independent check meters the charge through guard into b.
     - The packet measurement meters the current of the guard devices into b from just before phi1 closes to the
       reading, and refuses a packet outside 2% of Q (0.3 fC for the low-light packet). vref's charge a packet
       is printed beside it (benches/measure/circuit.py, tests/test_packet.py).
   * - R32
     - At 3 sigma of a 0.6 mV offset the dark frame drifts 0.25 V, past a 0.15 V budget.
     - serious
     - The drift may use the 0.25 V that the vint range gives, with Cf at least 0.45 pF.
     - Cf of 16 units (0.48 pF at tt), the OTA resized for a 0.70 mV sigma (doc/notes/integrator-ota.md), vth
       raised to about 0.825 V so that the gain is at least 74 dB over the range at 85 C (row ota_gain), and
       leak_mismatch at the mean + 3 sigma of 8 samples at ff_hot.
   * - R33
     - A start that changed the range during a frame would count small packets as large ones, with no flag.
     - serious
     - A range-changing start is queued with its range and held off.
     - With the low-light range (signoff/pending R33).
   * - R34
     - The CPU budget left out the revision's own rows.
     - serious
     - Every new row is costed bench by bench before it lands.
     - The later gaps come from taps of one delay line (rtl/ctrl_phase.sv), and the phases testbench was cut
       to 13 clocks after it was costed (doc/notes/phase-logic.md). doc/notes/cpu-time.md, and signoff/pending
       R34 for the low-light rows still to come.
   * - R35
     - The 1 pA reading's 5% was given to noise and to the finite-gain term at once.
     - moderate
     - Noise of a reading at 15 fA rms, and the OTA's gain at least 74 dB over the vint range at 85 C.
     - The OTA's gain over the vint range at 85 C is row ota_gain (benches/ota_pm.sp). The noise row comes with
       the noise work (signoff/pending R35).
   * - C1
     - After a supply ramp the summing node sat near 1 V and vint at its low rail until photocharge cleared it.
     - serious
     - A start-up clamp holds the summing node at vss through the bias start-up.
     - Row powerup_count (doc/notes/powerup-clamp.md).
   * - C2
     - The phase margin rested on bench pin load on vint. Without it, 48.8 deg at ss_cold.
     - serious
     - A 1.37 pF MIM on the summing node lowers the loop's crossing.
     - Row pm with nothing on vint, three vint levels (doc/notes/loop-margin.md).
   * - C3
     - Ramps of 1 ms or more: the clamp let go before the tail had headroom; 20 nA read 4 to 13 packets short.
     - serious
     - The clamp also waits until a tail replica has headroom.
     - Rows powerup_1ms_count, powerup_10ms_count (doc/notes/powerup-clamp.md).

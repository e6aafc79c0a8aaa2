culmen-count
============

culmen-count is a photodiode current-to-digital front end for the ambient-light peripheral of a
microcontroller, on SKY130 at 1.8 V. It converts 0.5 nA to 45 nA into a count of charge packets by synchronous
charge balancing. A packet is the charge C·vref of a 60 fF MIM capacitor, 59.7 fC at typical as drawn.
The integrator is never reset, so no photocharge is lost at any point of the clock, and the count plus the
residue on the integrator gives the charge to a fraction of a packet.

The photodiode cathode is the summing node of an integrator held at 0 V. Its current raises the integrator
output vint by I·T/Cf in each 1 MHz clock. A continuous-time comparator compares vint with vth, and its output
is sampled at each rising clock edge. The packet capacitor's summing-side plate (b) stays at 0 V in every phase,
held by guard, or by dump while it is joined to the summing node. When the decision is 1, dump joins b to the
summing node while the clock is low and drive takes the other plate (t) from vss to vref, so exactly C·vref flows
into the node and vint falls by Q/Cf. At the next rising edge dump opens, guard holds b, and phi1 returns t to
vss. A 6 fF capacitor on the same b, with its own phi1 and drive, makes the packet of the low-light range. Over
N clocks

    I·N·T = count·Q + Cf·(vint(end) − vint(start))

so the count alone is within one packet of I·N·T/Q, and the residue (vint(end) − vint(start))·Cf/Q gives the
fraction.

```
                 vref ──1 kΩ──┐                                vdd
                              │                                 │
            ┌──────────── core ───────────────┐             bias ── vbp vbn vcp vcn vth clamp
            │  packet (60 fF and 6 fF MIM)    │
            │    drive  t to vref             │
            │    phi1   t to vss              │
  iin ──┬───┤    dump   b to sum              │
 (sum)  │   │    guard  b to vss              │
        │   │             ┌─── Cf ───┐        │
  photo-├───┼────────(−)──┤          │        │
  diode │   │             │   ota    ├─ vint ─┼──► comparator ── cmp ──► decision register
       vss  │     vss──(+)┘          │        │                              │
            └─────────────────────────────────┘                              ▼
   clk ──► phase generator ──► guard, dump, phi1, drive, drive_b (and the low-light set) ◄── dump enable
                                                                          │
                                                                          ▼
   start, frame ──────────────────────────► packet counter, frame control ──► count, done, over, dark, counting
```

Results
-------

Every figure below is from `signoff run`, run by `.ci/run` on a clean clone of commit f79d067, which ended
SIGNOFF OPEN for signoff/core.toml, and SIGNOFF FAIL for signoff/culmen_count.toml on one item alone:
leak_mismatch, which missed at 0.277 V on eight mismatch samples that are other parts than in earlier runs, since
the bias block's new devices come ahead of the core in the netlist and move every OTA's draw; it was then put on
the pending list (doc/notes/powerup-clamp.md). The rows and planted faults that are not met are listed in
signoff/pending, with the reason for each. doc/datasheet.md gives the same results with their plots.

The core (OTA, Cf, the summing node's capacitor and start-up clamp, the two packet capacitors and their
switches) is drawn (doc/layout.md). Every whole-circuit
bench simulates it as Magic extracts it (capacitance only), beside the hand-written netlists of the bias block
and the comparator, with the estimated wire loads between blocks of spice/culmen_count.spice. The phase logic
comes from one Yosys netlist in two forms. In the closed-loop benches its registers, delay lines and the gates
that drive no switch run as event models, with delays taken from the kit cells at the same corner in the same
bench run, and the gates that drive the packet's switches stay kit cells, so no register can change away from
its clock edge and each run checks that none did (doc/notes/register-flip.md). The power, phases and time_step
benches keep every cell a transistor. The convert bench runs the packet counter and frame control
(rtl/ctrl_frame.sv) beside them in Icarus through d_cosim. The model rows come from the real-number model
(model/) in Icarus, with its parameters from block runs made by the same bench at the same corner. signoff's
own tables label whole-circuit runs "schematic" because not every cell is extracted, and Icarus and flow runs
"configured". The From column says what each figure used.

| Row | What | Limit | Figure (worst) | Corner of the worst | Corners run | From |
|---|---|---|---|---|---|---|
| convert_tt | count less I·N·T/Q, one frame at 20 nA | at most 1 count | 0.327 | tt | tt | extracted core, ctrl_frame in Icarus |
| count | count less I·N·T/Q at 0.5, 10, 20, 30 and 45 nA over 256 clocks, one Q a run | at most 1 count | 0.510 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| inl | endpoint INL with the residue, five currents | at most 0.25 %FS | 0.0253 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| inl_mismatch | the same under fixed-seed mismatch | at most 0.25 %FS | 0.0225 | tt sample 2 | five samples at tt | extracted core |
| inl_tt_fine | INL at typical, stretch limit | at most 0.1 %FS | 0.0183 | tt | tt | extracted core |
| leak | leakage into the summing node over 300 dark clocks | at most 2 pA | 0.0051 | ff_hot | ff_hot | extracted core |
| pm | integrator loop phase margin, both switch states, at vth and at vth ± (Q/Cf + 0.1 V), nothing on vint but the comparator and wiring | at least 60° | 62.76 | ss_cold | tt, ss_cold, ff_hot | schematic of the core's parts (the deck opens the loop inside the core) |
| startup | bias within 2% of final after a 10 µs supply ramp from zero and after dips to 0 V of 1 µs and 10 µs | at most 20 µs | 14.30 | ss_cold | tt, ss_cold, ff_hot | bias block, with the extracted core and the comparator as its load |
| power | supply power at 45 nA and 1 MHz | at most 150 µW | 73.4 | tt | tt | extracted core, every logic cell a transistor |
| read_45pa | 45 pA, 100 ms light less 100 ms dark, 85 C | at most 5% | 0.0039 | ff_hot at 85 C | each corner at 85 C | model |
| read_11pa | 11 pA, the same, stretch limit | at most 5% | 0.0082 | ff_hot at 85 C | each corner at 85 C | model |
| model_count | count less I·N·T/Q at the five currents | at most 1 count | 0.490 | tt | tt, ss_cold, ff_hot | model |
| model_agree | model count against transistor count, one frame at 20 nA | at most 1 count | 0 | all | tt, ss_cold, ff_hot | model and extracted core |
| logic_bench | failing cases of the logic bench | 0 | 0 | | once | control RTL around the model, Icarus |
| logic_reset | output bits unknown in reset with the clock stopped, after a dump clock and after a frame | 0 | 0 | | once | control RTL, Icarus |
| flow_route | routing and antenna violations | 0 | 0 | | once | OpenROAD flow, sky130hd |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 100.99 | | once | routed netlist with parasitics |
| flow_hold | worst hold slack, the same | at least 0 ns | 0.231 | | once | routed netlist with parasitics |
| powerup_count | count less I·N·T/Q at 20 nA over the 26 clocks from 40.2 µs, after a 10 µs supply ramp from 0 V with no initial condition | at most 1 count | 0.701 | tt | tt, ss_cold, ff_hot | extracted core, ctrl_phase's registers as event models |
| powerup_1ms_count | count + residue less the light's charge over Q at 20 nA over the 100 clocks from 2.2 µs after a 1 ms supply ramp from 0 V, clock stopped, reset held and dark through the ramp, light from 3 µs after it | at most 1 count | 0.0728 | tt | tt, ss_cold, ff_hot | extracted core, ctrl_phase's registers as event models |
| powerup_10ms_count | the same after a 10 ms supply ramp | at most 1 count | 0.0700 | tt | tt, ss_cold, ff_hot | extracted core, ctrl_phase's registers as event models |
| packet_q | Q of the 60 fF packet | 58.2 fC to 61.8 fC at tt | 59.762 | tt | tt (printed at every corner) | extracted core |
| packet_q_low | Q of the 6 fF packet | 5.7 fC to 6.3 fC at tt | 5.968 | tt | tt (printed at every corner) | extracted core |
| reading_error | reading less I·N·T/Q, 10 nA to 45 nA | at most 0.05% of the reading | 0.091, missed | ff_hot (45 nA) | tt, ss_cold, ff_hot | extracted core, pending |
| leak_mismatch | dark-frame drift over 100 ms from the hot leakage, mean + 3σ of 8 mismatch samples | at most 0.25 V | 0.277, missed | ff_hot | ff_hot | extracted core, pending |
| time_step_dumps | clocks whose dumps differ from a tight run, 1 and 5 ns edges, 40% and 60% duty | at most 0 | 0 | all | tt, ss_cold, ff_hot | extracted core |
| time_step_vint | vint against the same tight run | at most 1.5 mV | 0.101 | tt | tt, ss_cold, ff_hot | extracted core |
| event_logic_dumps | clocks whose dumps differ between the event form and every cell a transistor at tight settings, 16 clocks at 45 nA | at most 0 | 0 | all | tt, ss_cold, ff_hot | extracted core |
| event_logic_vint | vint against the same closed-loop run | at most 1.5 mV | 0.119 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| model_reading | model reading against transistor reading (count + residue), the convert frame | at most 0.05 packets | 0.033 | ff_hot | tt, ss_cold, ff_hot | model and extracted core |
| model_frame_count | count less I·N·T/Q at the five currents over the product's frame | at most 1 count | 0.831 | ss_cold | tt, ss_cold, ff_hot | model |
| model_dark_range | margin of vint over the dark frame to the range where the OTA gain was taken | at least 0 V | 0.238 | ff_hot at 85 C | each corner at 85 C | model |
| ota_gain | smallest OTA open-loop gain over the vint range at 85 C | at least 74 dB | 75.74 | ff_hot at 85 C | each corner at 85 C | schematic of the core's parts |
| gap_guard_dump | smallest gap between guard and dump edges | at least 2 ns | 2.69 | ff_hot | tt, ss_cold, ff_hot | phase logic alone |
| gap_phi1_dump | smallest gap between phi1 and dump edges | at least 2 ns | 2.85 | ff_hot | tt, ss_cold, ff_hot | phase logic alone |
| gap_phi1_drive | smallest gap between phi1 and drive edges | at least 2 ns | 2.56 | ff_hot | tt, ss_cold, ff_hot | phase logic alone |
| drive_width | shortest drive phase | at least 450 ns | 495.9 | tt | tt, ss_cold, ff_hot | phase logic alone |
| dump_width | shortest dump phase | at least 450 ns | 495.8 | tt | tt, ss_cold, ff_hot | phase logic alone |
| idle_moves | clocks with a dump enable of 0 in which guard or dump moved | at most 0 | 0 | all | tt, ss_cold, ff_hot | phase logic alone |
| recharge | packet top plate after a dump against after an idle clock | at most 100 ppm | 4.59 | ss_cold | tt, ss_cold, ff_hot | extracted core |
| comparator_delay | comparator delay at 10 mV overdrive, both ends of the vint range | at most 100 ns | 52.5 | ss_cold | tt, ss_cold, ff_hot | comparator schematic |
| hysteresis_low | comparator hysteresis at vth - 0.34 V, % of Q/Cf | 1% to 2% | 1.14 | ss_cold | tt, ss_cold, ff_hot | comparator schematic, step of the extracted core |
| hysteresis_high | comparator hysteresis at vth + 0.34 V, % of Q/Cf | 1% to 2% | 1.08 | ss_cold | tt, ss_cold, ff_hot | comparator schematic, step of the extracted core |
| hysteresis_ff_low_supply | hysteresis at vth - 0.34 V, ff at 1.62 V and 85 C | 1% to 2% | 2.17, missed | ff_hot at 1.62 V | ff_hot at 1.62 V | as above, pending |
| hysteresis_ss_high_supply | hysteresis at vth + 0.34 V, ss at 1.98 V and -40 C | 1% to 2% | 0.863, missed | ss_cold at 1.98 V | ss_cold at 1.98 V | as above, pending |
| packet_step (signoff/core.toml) | fall of vint in one dump of the 60 fF packet into the core alone | 0.12 V to 0.133 V | 0.1237 to 0.1239 | ff_hot (least) | tt, ss_cold, ff_hot | extracted core |
| packet_step_low (signoff/core.toml) | the same for the 6 fF packet | 0.0120 V to 0.0133 V at tt | 0.01235 at tt | tt | tt (printed at every corner) | extracted core |
| t_coupling (signoff/core.toml) | largest coupling from t or t_low to sum or b | at most 0.1 fF | 0.200, missed | | once | extracted core, pending ('tool:') |

The rows from convert_tt to flow_hold are the specification's; the rest are this project's own rows. The
startup figures are the worst of the ramp from zero and the two dips at each corner: 11.38 µs at tt, 14.30 µs
at ss_cold and 9.58 µs at ff_hot. The phase margin with the benches' 0.2 pF on vint is 72.70, 69.89 and 74.35
degrees at tt, ss_cold and ff_hot (doc/notes/loop-margin.md). Q is 59.762 fC at tt, 69.924 fC at ss_cold and
50.635 fC at ff_hot, and the 6 fF packet's 5.968, 7.382 and 4.769 fC. reading_error misses at every corner: the
reading falls below I·N·T/Q by 0.080% at tt, 0.091% at ss_cold and 0.091% at ff_hot at 45 nA, because b leaves
the summing node at the OTA's tracking error while vint ramps (doc/notes/reading-gain.md). The
hysteresis misses at the two supply crossings are those of the comparator before its redesign
(doc/notes/comparator.md). signoff/core.toml also passed the kit's KLayout deck and Magic's DRC rules and LVS
in netgen.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| Fault | Slip | Row that must fail | In this run |
|---|---|---|---|
| startup_disconnected | the bias block's kick device's drain on a misspelt net | startup | caught: no settled bias at any corner |
| guard_idle | the guard gate fed by the inverted clock, so guard opens in idle clocks | leak | missed, listed: 0.110 pA at ff_hot, since b carries the packet's MIM |
| guard_idle_moves | the same patch | idle_moves | caught: 6 clocks at every corner |
| guard_source_vref (signoff/core.toml) | the guard device's source on vref, in the schematic and the layout | packet_step | caught: 0.266 V to 0.270 V |
| guard_source_vref_leak and _model | the same patch | leak and read_45pa | missed, listed: the packet measurement refuses the faulted packet, so these benches give no value |
| phi1_early | phi1 closes before dump opens at the rising edge | gap_phi1_dump | caught: -1.27 ns to -0.93 ns |
| logic_run_cleared | the run-of-ones counter cleared at each frame start | logic_bench | caught: 2 failures |
| enable_no_reset | the dump enable register without its reset | logic_reset | caught: 5 unknown outputs |
| layout_vint_via (signoff/core.toml) | the via from Cf's bottom plates to the OTA output left out | lvs | caught: a Cf bottom plate off vint |

No planted circuit fault now moves a figure of the model (signoff/pending, doc/notes/model.md).

`.ci/run` took 22.6 minutes and 155.6 CPU-minutes, against 30 minutes and 150 CPU-minutes, and the signoff run of
culmen_count.toml 22.1 minutes and 154.9 CPU-minutes, of which the powerup_slow bench took 4.6 CPU-minutes. A
second run, on a clean clone of commit 4eaab26 with the same circuit, gave all 45 figures the same and ended
SIGNOFF OPEN for both configurations, with leak_mismatch on the pending list, in 19.2 minutes and 140.0
CPU-minutes. The CPU budget stands open in signoff/pending: earlier CI runs took 26.2 minutes and 190.3
CPU-minutes on a clean clone of commit eb1aad6 and 30.6 minutes and 220.4 CPU-minutes on one of ce54427, with the
same circuit and benches as each other, so the figure moves by a fifth from run to run (doc/notes/cpu-time.md).

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | One supply for analog and logic. vss is the substrate. |
| iin | analog in | 0 V | Photodiode cathode and summing node |
| vref | analog in | 1.0 V | Packet reference, driven from outside through its source impedance |
| clk | in | 1 MHz | Conversion clock |
| rst_n | in | logic | Asynchronous reset of the control, active low |
| start, frame[16:0] | in | logic | Start of a frame, and its length in clocks |
| vint | analog out | vth ± (Q/Cf + 0.1 V) | Integrator output, read at both ends of a frame for the residue |
| count[16:0], done, over, dark | out | logic | Packets in the last frame, a one-clock pulse at its end, over-range in that frame, and a frame that began on the dark time-out |
| counting | out | logic | High for exactly the clocks whose packets are counted |
| dump | out | logic | One pulse for each packet dumped |

doc/datasheet.md gives the frame sequence for firmware and the reading of count plus residue.

Use
---

The project needs the `signoff` command of this workplace, ngspice with d_cosim for Icarus, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the klayout Python module (in $PYTHON_EXE, or installed
by `.ci/run`) and the SKY130 PDK under $PDK_ROOT. `signoff` judges every figure against the locked limits, and only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list.

| Command | What it does |
|---|---|
| `make demo` | builds the logic netlist and the core's GDS and converts 20 nA over 256 clocks at typical on transistors, printing count, residue and reading |
| `make layout` | draws the core into build/layout/core.gds with layout/core.py |
| `make plot` | redraws doc/layout.png from that GDS |
| `make test` | the CI run: the logic netlist, the core's GDS, the unit tests, `signoff run` on every configuration in signoff/, the CPU of every bench and of each signoff run, and signoff/pending |
| `make flow` | the stock OpenROAD flow of the control logic on sky130hd into build/flow, as the flow bench runs it |
| `make sweep` | outside CI: the real-number model at 124 currents from 11 pA to 45 nA at each corner, with its parameters from block runs at that corner, recorded in doc/model-sweep.csv |
| `make crossings` | outside CI: the shortest bench of each block at the five crossings of supply, temperature and passives, with one table of figures (doc/notes/crossings.md) |
| `signoff sim signoff/culmen_count.toml frames --corner CORNER` | outside CI: the product's frame on transistors at 0.5 nA and 45 nA (doc/notes/model.md) |

The datasheet's plots are drawn outside CI by `python3 tools/datasheet_plots.py build/signoff/culmen_count/spec
--run "NAME OF THE RUN"` after `make test`, which needs matplotlib.

`.ci/run` installs what `make test` needs and then runs it. During `make test` every simulation runs through
tools/timed/ngspice, which records its CPU in its run folder. Every simulation waits for one of as many slots
as the machine has cores: the decks that signoff runs itself go first, then the benches' own runs, the longest
bench first. signoff runs with twice as many jobs as cores, so that it starts the power deck, the longest single
run, at once although it comes after 16 other runs in the order of the rows.

Files
-----

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, ota, packet, core, comparator and the top level culmen_count |
| rtl/ | the control: ctrl_phase (phase generator, decision register and dump enable, with kit cells instantiated, doc/notes/phase-logic.md), ctrl_frame (packet counter and frame control, doc/notes/frame-control.md) and control, which holds both |
| model/ | the real-number model in SystemVerilog around the same control, and model.py, which runs it in Icarus |
| layout/ | core.py, the klayout.db script that draws the core, and plot.py, which draws doc/layout.png (doc/layout.md) |
| flow/ | the Yosys script and the netlist writer that turn ctrl_phase into build/logic/ctrl_phase.spice and its event form build/logic/ctrl_phase_events.spice, and the OpenROAD flow script, configuration, constraints and hooks of the control |
| benches/ | ngspice decks, the photodiode model, the bench sources and the command benches with their measurement code |
| tests/ | unit tests of the measurement code and tools, and faults/ (planted patches) |
| tools/ | the ngspice wrapper that times each simulation, the CPU report of a signoff run, the crossing runs, the sweep's recorder and the datasheet's plots |
| signoff/ | the two configurations (culmen_count.toml, core.toml), the locked limits copy and the pending list |
| doc/ | the datasheet with its plots, design_review.rst, the core's layout note and picture, the model sweep and the design notes |

culmen-count
============

culmen-count is a photodiode current-to-digital front end for the ambient-light peripheral of a
microcontroller, on SKY130 at 1.8 V. It converts 0.5 nA to 45 nA into a count of charge packets by synchronous
charge balancing. A packet is a 60 fF MIM capacitor charged to vref, about 74 fC at typical with its wiring.
The integrator is never reset, so no photocharge is lost at any point of the clock, and the count plus the
residue on the integrator gives the charge to a fraction of a packet.

The photodiode cathode is the summing node of an integrator held at 0 V. Its current raises the integrator
output vint by I·T/Cf in each 1 MHz clock. A continuous-time comparator compares vint with vth, and its output
is sampled at each rising clock edge. When the decision is 1, the packet capacitor, charged to vref while
the clock is high, is dumped into the summing node while the clock is low, and vint falls by Q/Cf. Over N
clocks

    I·N·T = count·Q + Cf·(vint(end) − vint(start))

so the count alone is within one packet of I·N·T/Q, and the residue (vint(end) − vint(start))·Cf/Q gives the
fraction.

```
                 vref ──1 kΩ──┐                                vdd
                              │                                 │
            ┌──────────── core ───────────────┐             bias ── vbp vbn vcp vcn vth
            │  packet (60 fF MIM)             │
            │    phi1   top plate to vref     │
  iin ──┬───┤    dump   top plate to sum      │
 (sum)  │   │    guard  middle node to vss    │
        │   │             ┌─── Cf ───┐        │
  photo-├───┼────────(−)──┤          │        │
  diode │   │             │   ota    ├─ vint ─┼──► comparator ── cmp ──► decision register
       vss  │     vss──(+)┘          │        │                              │
            └─────────────────────────────────┘                              ▼
   clk ──► phase generator ──► phi1, phi1_b, dump, dump_b, guard ◄── dump enable
                                                                          │
                                                                          ▼
   start, frame ──────────────────────────► packet counter, frame control ──► count, done, over, dark, counting
```

Results
-------

Every figure below is from `signoff run`, run by `.ci/run` on a clean clone of commit ba558f6, which ended
SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/culmen_count.toml. The rows that are not met
are listed in signoff/pending, with the reason for each. doc/datasheet.md gives the same results with their
plots.

The core (OTA, Cf, packet capacitor and switches) is drawn (doc/layout.md). Every whole-circuit bench simulates
it as Magic extracts it (capacitance only), beside the hand-written netlists of the bias block and the
comparator and the Yosys netlist of the phase logic, with the estimated wire loads between blocks of
spice/culmen_count.spice. The convert bench runs the packet counter and frame control (rtl/ctrl_frame.sv)
beside them in Icarus through d_cosim. The model rows come from the real-number model (model/) in Icarus, with
its parameters from block runs made by the same bench at the same corner. signoff's own tables label
whole-circuit runs "schematic" because not every cell is extracted, and Icarus and flow runs "configured"; the
From column says what each figure used.

| Row | What | Limit | Figure (worst) | Corner of the worst | Corners run | From |
|---|---|---|---|---|---|---|
| convert_tt | count less I·N·T/Q, one frame at 20 nA | at most 1 count | 0.124 | tt | tt | extracted core, ctrl_frame in Icarus |
| count | count less I·N·T/Q at 0.5, 10, 20, 30 and 45 nA over 256 clocks, one Q a run | at most 1 count | 0.578 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| inl | endpoint INL with the residue, five currents | at most 0.25 %FS | 0.0582 | ss_cold | tt, ss_cold, ff_hot | extracted core |
| inl_mismatch | the same under fixed-seed mismatch | at most 0.25 %FS | 0.0664 | tt sample 2 | five samples at tt | extracted core |
| inl_tt_fine | INL at typical, stretch limit | at most 0.1 %FS | 0.0576 | tt | tt | extracted core |
| leak | leakage into the summing node over 1,000 dark clocks | at most 2 pA | 0.144 | ff_hot | ff_hot | extracted core |
| pm | integrator loop phase margin | at least 60° | 75.3 | ss_cold | tt, ss_cold, ff_hot | schematic of the core's parts (the deck opens the loop inside the core) |
| startup | bias within 2% of final after a 10 µs supply ramp | at most 20 µs | 9.45 | ss_cold | tt, ss_cold, ff_hot | bias block alone |
| power | supply power at 45 nA and 1 MHz | at most 150 µW | 61.3 | tt | tt | extracted core |
| read_45pa | 45 pA, 100 ms light less 100 ms dark, 85 C | at most 5% | 0.0045 | ff_hot at 85 C | each corner at 85 C | model |
| read_11pa | 11 pA, the same, stretch limit | at most 5% | 0.0320 | tt at 85 C | each corner at 85 C | model |
| model_count | count less I·N·T/Q at the five currents | at most 1 count | 0.483 | ss_cold | tt, ss_cold, ff_hot | model |
| model_agree | model count against transistor count, one frame at 20 nA | at most 1 count | 1 | ss_cold | tt, ss_cold, ff_hot | model and extracted core |
| logic_bench | failing cases of the logic bench | 0 | 0 | | once | control RTL around the model, Icarus |
| logic_reset | outputs unknown after reset | 0 | 0 | | once | control RTL, Icarus |
| flow_route | routing and antenna violations | 0 | 0 | | once | OpenROAD flow, sky130hd |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 100.96 | | once | routed netlist with parasitics |
| flow_hold | worst hold slack, the same | at least 0 ns | 0.230 | | once | routed netlist with parasitics |
| model_dark_range | margin of vint over the dark frame to the range where the OTA gain was taken | at least 0 V | 0.260 | ss_cold at 85 C | each corner at 85 C | model |
| time_step_dumps | clocks whose dumps differ from a tight run, 1 and 5 ns edges, 40% and 60% duty | at most 0 | 0 | all | tt, ss_cold, ff_hot | extracted core |
| time_step_vint | vint against the same tight run | at most 1.5 mV | 0.309 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| gap_guard_dump | smallest gap between guard and dump edges | at least 2 ns | 2.53 | ff_hot | tt, ss_cold, ff_hot | phase logic alone |
| gap_phi1_dump | smallest gap between phi1 and dump edges | at least 2 ns | 2.59 | ff_hot | tt, ss_cold, ff_hot | phase logic alone |
| phi1_width | shortest phi1 phase | at least 450 ns | 494.8 | tt | tt, ss_cold, ff_hot | phase logic alone |
| dump_width | shortest dump phase | at least 450 ns | 495.8 | tt | tt, ss_cold, ff_hot | phase logic alone |
| idle_moves | clocks with a dump enable of 0 in which guard or dump moved | at most 0 | 0 | all | tt, ss_cold, ff_hot | phase logic alone |
| recharge | packet top plate after a dump against after an idle clock | at most 100 ppm | 33.9 | ff_hot | tt, ss_cold, ff_hot | extracted core |
| comparator_delay | comparator delay at 10 mV overdrive, both ends of the vint range | at most 100 ns | 51.9 | ss_cold | tt, ss_cold, ff_hot | comparator schematic |
| hysteresis_low | comparator hysteresis at vth - 0.34 V, % of Q/Cf | 1% to 2% | 1.76 | ff_hot | tt, ss_cold, ff_hot | comparator schematic, Q/Cf of the extracted core |
| hysteresis_high | comparator hysteresis at vth + 0.34 V, % of Q/Cf | 1% to 2% | 1.13 | ss_cold | tt, ss_cold, ff_hot | comparator schematic, Q/Cf of the extracted core |
| hysteresis_ff_low_supply | hysteresis at vth - 0.34 V, ff at 1.62 V and 85 C | 1% to 2% | 2.02, missed | ff_hot at 1.62 V | ff_hot at 1.62 V | as above, pending |
| hysteresis_ss_high_supply | hysteresis at vth + 0.34 V, ss at 1.98 V and -40 C | 1% to 2% | 0.97, missed | ss_cold at 1.98 V | ss_cold at 1.98 V | as above, pending |
| packet_step (signoff/core.toml) | fall of vint in one dump into the core alone | 0.12 V to 0.24 V | 0.159 to 0.165 | ss_cold (least) | tt, ss_cold, ff_hot | extracted core |

The rows from convert_tt to flow_hold are the specification's; the rest are this project's own rows. The flow
bench also printed the phase gaps on the routed netlist: at least 3.25 ns (dump falling to guard rising, fast
corner), against 2.53 ns on the Yosys netlist in ngspice, where the kit's delay cells are faster than their
Liberty. signoff/core.toml also passed the kit's KLayout deck and Magic's DRC rules, LVS in netgen, and its
planted layout fault, which LVS caught.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy, all caught in the same run:

| Fault | Slip | Row that must fail |
|---|---|---|
| startup_disconnected | the start-up device's drain on a misspelt net | startup |
| guard_idle | the guard gate fed by the inverted clock, so guard opens in idle clocks | leak (7.10 pA at ff_hot by hand) |
| guard_source_vref, twice | the guard device's source on vref, in the schematic and the layout | leak (5.30 pA by hand) and read_45pa (6.13% at ff_hot by hand, since the model takes its hot leakage, 5.42 pA, from the circuit) |
| logic_run_cleared | the run-of-ones counter cleared at each frame start | logic_bench |
| layout_vint_via (signoff/core.toml) | the via from Cf's bottom plates to the OTA output left out | lvs |

The hand figures are from `signoff sim signoff/culmen_count.toml BENCH --corner ff_hot` on patched copies of
commit 944f984.

`.ci/run` took 33.0 minutes, over the 30-minute aim, and the signoff run of culmen_count.toml 32.7 minutes and
210.9 CPU-minutes, over the 200 CPU-minute budget: 25.6 minutes for the rows and 7.1 minutes for the planted
faults, whose two leak runs of 1,000 clocks each take about 7 minutes after every row has run
(doc/notes/cpu-time.md, and the cpu_time row of signoff/pending). The same command on commit 29f4402, which
only merges duplicated code, printed the same figures and took 34.7 minutes, with the signoff run at 34.3
minutes and 221.7 CPU-minutes.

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

The datasheet's plots are drawn outside CI by `python3 tools/datasheet_plots.py build/signoff/culmen_count/spec
--run "NAME OF THE RUN"` after `make test`, which needs matplotlib.

`.ci/run` installs what `make test` needs and then runs it. During `make test` every simulation runs through
tools/timed/ngspice, which records its CPU in its run folder. The whole-circuit benches run at most as many
simulations at once as the machine has cores, the longest bench first.

Files
-----

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, ota, packet, core, comparator and the top level culmen_count |
| rtl/ | the control: ctrl_phase (phase generator, decision register and dump enable, with kit cells instantiated, doc/notes/phase-logic.md), ctrl_frame (packet counter and frame control, doc/notes/frame-control.md) and control, which holds both |
| model/ | the real-number model in SystemVerilog around the same control, and model.py, which runs it in Icarus |
| layout/ | core.py, the klayout.db script that draws the core, and plot.py, which draws doc/layout.png (doc/layout.md) |
| flow/ | the Yosys script and the netlist writer that turn ctrl_phase into build/logic/ctrl_phase.spice, and the OpenROAD flow script, configuration, constraints and hooks of the control |
| benches/ | ngspice decks, the photodiode model, the bench sources and the command benches with their measurement code |
| tests/ | unit tests of the measurement code and tools, and faults/ (planted patches) |
| tools/ | the ngspice wrapper that times each simulation, the CPU report of a signoff run, the crossing runs, the sweep's recorder and the datasheet's plots |
| signoff/ | the two configurations (culmen_count.toml, core.toml), the locked limits copy and the pending list |
| doc/ | the datasheet with its plots, design_review.rst, the core's layout note and picture, the model sweep and the design notes |

culmen-count
============

culmen-count is a photodiode current-to-digital front end for the ambient-light peripheral of a
microcontroller, on SKY130 at 1.8 V. It converts 0.5 nA to 45 nA into a count of charge packets by synchronous
charge balancing. A packet is a 60 fF MIM capacitor charged to vref, with its wiring about 74 fC at typical. The integrator is never reset, so no photocharge is lost at any point of the clock, and
the count plus the residue on the integrator gives the charge to a fraction of a packet.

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
```

Results
-------

Figures from the schematic with estimated wire loads, simulated in ngspice through signoff. Every figure is
from `signoff run signoff/culmen_count.toml`, run by `.ci/run` on a clean clone of commit 6226228, which ended
SIGNOFF OPEN; no layout is drawn or extracted yet. The specification's rows that are not met or not built yet
are listed in signoff/pending, with the reason for each.

| Row | What | Limit | Figure (worst) | Corner of the worst | Corners run | From |
|---|---|---|---|---|---|---|
| convert_tt | count less I·N·T/Q, 20 nA over 256 clocks | at most 1 count | 0.126 | tt | tt | schematic |
| count | count less I·N·T/Q at 0.5, 10, 20, 30 and 45 nA over 256 clocks, one Q a run | at most 1 count | 0.557 | ff_hot | tt, ss_cold, ff_hot | schematic |
| inl | endpoint INL with the residue, five currents | at most 0.25 %FS | 0.0260 | tt | tt, ss_cold, ff_hot | schematic, not the extracted core that the row names |
| inl_mismatch | the same under fixed-seed mismatch | at most 0.25 %FS | 0.0252 | tt sample 5 | five samples at tt | schematic |
| inl_tt_fine | INL at typical, stretch limit | at most 0.1 %FS | 0.0260 | tt | tt | schematic, not the extracted core that the row names |
| leak | leakage into the summing node over 1,000 dark clocks | at most 2 pA | 0.0104 | ff_hot | ff_hot | schematic |
| pm | integrator loop phase margin | at least 60° | 75.6 | ss_cold | tt, ss_cold, ff_hot | schematic |
| startup | bias within 2% of final after a 10 µs supply ramp | at most 20 µs | 9.45 | ss_cold | tt, ss_cold, ff_hot | schematic |
| power | supply power at 45 nA and 1 MHz | at most 150 µW | 60.9 | tt | tt | schematic |
| time_step_dumps | clocks whose dumps differ from a tight run, 1 and 5 ns edges, 40% and 60% duty | at most 0 | 0 | all | tt, ss_cold, ff_hot | schematic |
| time_step_vint | vint against the same tight run | at most 1.5 mV | 0.622 | ff_hot | tt, ss_cold, ff_hot | schematic |
| gap_guard_dump | smallest gap between guard and dump edges | at least 2 ns | 2.53 | ff_hot | tt, ss_cold, ff_hot | schematic |
| gap_phi1_dump | smallest gap between phi1 and dump edges | at least 2 ns | 2.59 | ff_hot | tt, ss_cold, ff_hot | schematic |
| phi1_width | shortest phi1 phase | at least 450 ns | 494.8 | tt | tt, ss_cold, ff_hot | schematic |
| dump_width | shortest dump phase | at least 450 ns | 495.8 | tt | tt, ss_cold, ff_hot | schematic |
| idle_moves | clocks with a dump enable of 0 in which guard or dump moved | at most 0 | 0 | all | tt, ss_cold, ff_hot | schematic |
| recharge | packet top plate after a dump against after an idle clock | at most 100 ppm | 5.9 | ff_hot | tt, ss_cold, ff_hot | schematic |
| comparator_delay | comparator delay at 10 mV overdrive, both ends of the vint range | at most 100 ns | 51.8 | ss_cold | tt, ss_cold, ff_hot | schematic |
| hysteresis_low | comparator hysteresis at vth - 0.34 V, % of Q/Cf | 1% to 2% | 1.81 | ff_hot | tt, ss_cold, ff_hot | schematic |
| hysteresis_high | comparator hysteresis at vth + 0.34 V, % of Q/Cf | 1% to 2% | 1.10 | ss_cold | tt, ss_cold, ff_hot | schematic |
| hysteresis_ff_low_supply | hysteresis at vth - 0.34 V, ff at 1.62 V and 85 C | 1% to 2% | 2.08, missed | ff_hot at 1.62 V | ff_hot at 1.62 V | schematic, pending |
| hysteresis_ss_high_supply | hysteresis at vth + 0.34 V, ss at 1.98 V and -40 C | 1% to 2% | 0.95, missed | ss_cold at 1.98 V | ss_cold at 1.98 V | schematic, pending |

The rows from convert_tt to power are the specification's; the rest are this project's own rows in
signoff/culmen_count.toml. Schematic means the hand-written block netlists and the Yosys netlist of the phase
logic, with estimated wire loads. The model, logic and flow rows of the specification (read_45pa, read_11pa,
model_count, model_agree, logic_bench, logic_reset, flow_route, flow_setup, flow_hold) are not measured yet and
stand in signoff/pending. The same run took 17.9 minutes of wall time and 136 CPU-minutes for `signoff run`,
and 18.0 minutes for the whole of `.ci/run` (doc/notes/cpu-time.md). The planted start-up fault failed the
startup row, as it must.

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | One supply for analog and logic. vss is the substrate. |
| iin | analog in | 0 V | Photodiode cathode and summing node |
| vref | analog in | 1.0 V | Packet reference, driven from outside through its source impedance |
| clk | in | 1 MHz | Conversion clock |
| rst_n | in | logic | Reset of the decision and dump enable registers, active low |
| vint | analog out | vth ± (Q/Cf + 0.1 V) | Integrator output, read just before a rising clock edge at both ends of a window |
| dump | out | logic | One pulse for each packet dumped |

The packet counter and the frame control (start, frame, count, done, over) are not built yet.

Use
---

The project needs the `signoff` command of this workplace, ngspice, Yosys, the klayout Python module (in
$PYTHON_EXE, or installed by `.ci/run`) and the SKY130 PDK under $PDK_ROOT. `signoff` judges every figure against the locked limits, and only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list.

| Command | What it does |
|---|---|
| `make demo` | builds the logic netlist and the core's GDS and converts 20 nA over 256 clocks at typical on transistors, printing count, residue and reading |
| `make layout` | draws the core into build/layout/core.gds with layout/core.py |
| `make plot` | redraws doc/layout.png from that GDS |
| `make test` | the CI run: the logic netlist, the core's GDS, the unit tests, `signoff run` on every configuration in signoff/, the CPU of every bench and of each signoff run, and signoff/pending |
| `make crossings` | outside CI: the shortest bench of each block at the five crossings of supply, temperature and passives, with one table of figures (doc/notes/crossings.md) |

`.ci/run` installs what `make test` needs and then runs it. During `make test` every simulation runs through
tools/timed/ngspice, which records its CPU in its run folder. The whole-circuit benches run at most as many
simulations at once as the machine has cores, the longest bench first.

Files
-----

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, ota, packet, core, comparator and the top level culmen_count |
| rtl/ | phase generator, decision register and dump enable, as SystemVerilog with kit cells instantiated (doc/notes/phase-logic.md) |
| layout/ | core.py, the klayout.db script that draws the core, and plot.py, which draws doc/layout.png (doc/layout.md) |
| flow/ | the Yosys script and the netlist writer that turn rtl/ into build/logic/ctrl_phase.spice |
| benches/ | ngspice decks, the photodiode model, the bench sources and the command benches with their measurement code |
| tests/ | unit tests of the measurement code and tools, and faults/ (planted patches) |
| tools/ | the ngspice wrapper that times each simulation, the CPU report of a signoff run, and the crossing runs |
| signoff/ | the two configurations (culmen_count.toml, core.toml), the locked limits copy and the pending list |
| doc/ | design_review.rst, the core's layout note and picture, and the design notes |

# Frame control

rtl/ctrl_frame.sv holds the packet counter and the frame rules. In the transistor runs of the convert bench
it runs in Icarus beside the circuit through d_cosim (benches/frame_cosim.sv), and in the real-number model
it runs with the rest of the control as the kit's functional cell models. Four faults were found on the way.

## Two rising edges from one clock edge

The first convert deck fed clk to the counter through an adc_bridge with in_low at 30% and in_high at 70% of
vdd. An 8-clock frame ended after 4 clocks, and done lasted 0.8 ns. The bridge puts out the unknown state
while its input lies between the two thresholds, so the counter's registers saw 0 to X and then X to 1, two
rising edges for one clock edge. Every input bridge now has a single threshold at vdd/2, as ngspice's own
d_cosim examples do. The frame then ran its 8 clocks, with done high for one clock.

## A start with frame 0 cleared the queued frame

The logic bench's case frame_zero_queued queues a start with frame 256 inside a running frame, then asserts
start again with frame 0. Only one frame ran. The queued start was stored as `pending <= frame != 0`, and the
frame that follows the last counted clock took `frame` whenever start was high, so the second start, which
must be ignored, overwrote the first. A start with frame 0 is now ignored in both places, and the bench gives
failures = 0.

## Zero-width dump pulses in the functional models

The kit's functional cell models have no delay, so the model's late clock equals the clock. At the falling
edge after every dump clock, dump pulses for zero time before the enable register takes the new decision.
Counted as dumps, these pulses doubled the model's packets. The model's packet ignores a pulse shorter than
1 ns, and the logic bench reports these pulses beside each case, since on the kit's transistors the late clock
keeps the request low at that edge (doc/notes/phase-logic.md).

## Packet measurement ran twice

Every whole-circuit deck held a .tran line and started the run with `run` in its control section. A deck with
.meas lines then ran its transient twice in ngspice's batch mode, once for the batch run of the .meas lines and
once for `run`. The packet measurement and its pilot, the only decks with .meas lines, had always run twice,
and the convert deck with the counter's .meas lines ran twice when first written. The decks now start the
transient with `tran` in the control section alone, and each runs once. The packet measurement with its pilot
fell from about 60 s to 31 s of elapsed time at tt with other runs on the machine.

## Light above full scale on the whole circuit

The step bench (benches/step.py, outside CI) runs 80 nA for 50 clocks, then 45 nA with start asserted at the
step, and checks the first frame. At commit a722a52 (`signoff sim signoff/culmen_count.toml step --corner
CORNER`) it gave:

| Corner | Hold-off (clocks) | count | count_err | over |
|---|---|---|---|---|
| tt | 11 | 155 | 0.030 | 0 |
| ss_cold | 3 | 136 | 0.557 | 0 |

The drawn packet is about 74 fC at tt and 84 fC at ss_cold, so full scale (Q/T) is 74 nA and 84 nA, and
80 nA barely moves vint off its interval. A step from 160 nA was tried to put vint on its rail and the
photodiode into forward conduction, as the design review's case intends. At tt and at ss_cold the run stopped
on a time step too small at 11.65 us, with vint at 1.799 V and the summing node at -0.267 V, with trapezoidal
and Gear steps and with rshunt=1e12, gmin=1e-10, reltol=1e-4, abstol=1e-10, a 5 ns maximum step, xmu=0.4,
chgtol=1e-16 with maxord=2, and fc=0.9 on the bench photodiode's capacitance. The recovery from a railed vint
and a forward-biased photodiode is shown on the model alone (logic bench cases clock_stop_20na and
restart_45na), and the whole circuit above full scale stands in signoff/pending.

fc alone moves only the area term of the bench photodiode's capacitance. Its sidewall term changes formula at
the same 0.267 V (fcs times php), and with fc and fcs both at 0.9 (commit ecb8a0d, for the start-up
deck, doc/notes/powerup-clamp.md) the step from 160 nA ran at tt and ss_cold: count_err 0.198 and 0.215 on the
first frame after hold-offs of 129 and 95 clocks, over 0. These runs called benches/step.py's main() at each
corner with its current changed from a script outside the project, in a folder holding the netlists and ngspice
settings of a signoff run on commit ecb8a0d. benches/step.py itself still steps from 80 nA.

## Registers without a reset passed the reset test

The reset test ran the clock from time 0 with cmp held at 0 and read the outputs after two rising edges, by
which time every register had been clocked to a known value. With the dump enable register's reset removed,
it still gave no unknown output. The test now holds two copies of the control in reset, one with the clock
stopped low and one with it stopped high, with cmp, start and frame unknown, and reads every output bit
before any clock edge. It reads them again after one dump clock and after a 4-clock frame, and
logic.reset_unknown is the sum of the unknown bits over the six reports. rst_n is asserted from the unknown
state only after the clock has settled at its level, because the step of a net out of the unknown state at
time 0 is an edge in Verilog and could load a register that has no reset. A first draft gave rst_n its 0 as
a declaration value, which fires no negedge, so no register was reset and 21 to 24 bits read unknown in
reset.

The planted fault enable_no_reset (tests/faults/enable_no_reset.patch) removes that register's reset. On a
patched copy of commit c3eff89 with the new benches (uncommitted), `signoff sim signoff/culmen_count.toml
logic` gave reset_unknown = 3 (dump, dump_b and guard with the clock stopped low) and failures = 0. The
earlier reset test and logic bench on the same copy gave 0 and 0.

## An unknown output read as 0

The logic bench copied count, over and dark into two-state records at done and compared them with ==, so an
unknown output read as 0. With over_seen left out of the reset list of rtl/ctrl_frame.sv and not loaded at
the release from the hold-off, the first frame's over is unknown at done, and all 18 cases passed. The
records are now four-state and compared with ===, and every output of the control (the five phase outputs, count,
done, over, dark and counting) is checked for unknown bits at both edges of every clock once reset has first
been released. The outputs are copied into a variable before $isunknown is applied. Applied to their
concatenation in place, Icarus 13.0 returned true at 720 of 1,445 clock edges of reset_mid_frame, from
364 µs on, while every output printed as 0 or 1 and $isunknown of each output alone was 0, and a probe
module added beside the bench moved the first such edge.

The slip was run on a patched copy of commit c3eff89 with the new benches (uncommitted), with
`signoff sim signoff/culmen_count.toml logic --out build/logic_tests/run_over_seen` from the copy.

| Bench | failures | reset_unknown |
|---|---|---|
| before (two-state records, two reports after reset) | 0 | 0 |
| four-state records, unknown check at every edge, new reset test | 15 | 2 |

The three cases that still pass (steady_100na, short_frames_80na and light_step) have a first frame above
full scale, where over is set by the run of ones whatever over_seen holds. The reset test's two reports after
a frame read over as unknown.

## Model parameters from recorded runs

The logic bench typed its model parameters, with Cf/Q at 6.8 where the packet measurement gives 6.0 to 6.3.
It now reads them from tests/cases/model_parameters.toml, written by tests/cases/record_model.py from the
model_* lines of model bench runs at commit c3eff89 (`signoff sim signoff/culmen_count.toml model --corner
tt`, and `--corner ff_hot`). Each case names its run in CASES of benches/logic.py, and the bench stops if
the file, a run or a parameter that the model takes is missing or is not a number.

| Run | Q (fC) | Cf/Q | Temperature (C) | Cases |
|---|---|---|---|---|
| tt | 74.34 | 6.163 | 27 | all but three |
| tt_temp_85 | 74.42 | 6.156 | 85 | long_dark_85c, dark_timeout |
| ff_hot | 65.32 | 6.017 | 85 | restart_45na |

With these parameters all 18 cases pass and the reset test reads no unknown bit (`signoff sim
signoff/culmen_count.toml logic`, commit c3eff89 with this bench uncommitted).

# culmen-count datasheet

culmen-count converts the current of a photodiode into a count of charge packets, for the ambient-light
peripheral of a microcontroller. It is built on SKY130 and runs from one supply of 1.62 V to 1.98 V with a
1 MHz clock. The photodiode's cathode is the summing node of an integrator whose output (vint) is never
reset. Each rising clock edge samples a comparator that watches vint against a threshold, and each decision of
1 dumps one packet into the summing node in the second half of that clock. The packet is the charge that a
60 fF capacitor takes when one plate is driven from vss to vref while the other is held at 0 V by the summing
node (50.6 fC to 69.9 fC across the corners, with the MIM's own corner spread). The packet counter
adds the dumps of a frame of up to 131,071 clocks.

No photocharge is lost at any point of the clock, so over the counted clocks

    I·N·T = count·Q + Cf·(vint(end) − vint(start))

holds exactly. The count alone is within one packet of I·N·T/Q. Firmware that reads vint at both ends of a
frame recovers the fraction as the residue, (vint(end) − vint(start))·Cf/Q, and reads count + residue.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | One supply for analog and logic. vss is the substrate. |
| iin | analog in | 0 V | Photodiode cathode and summing node, held at 0 V |
| vref | analog in | 1.0 V | Packet reference, from a source of up to 1 kohm |
| clk | in | 1 MHz | Conversion clock |
| rst_n | in | logic | Asynchronous reset, active low |
| start | in | logic | Starts a frame, sampled at the rising edge of clk |
| frame[16:0] | in | logic | Frame length in clocks, sampled with start |
| vint | analog out | vth ± (Q/Cf + 0.1 V) | Integrator output, read at the frame edges for the residue |
| count[16:0] | out | logic | Packets dumped in the counted clocks of the last frame |
| done | out | logic | High for one clock after the last counted clock of a frame |
| over | out | logic | In the last frame a counted clock carried the 32nd or a later decision of 1 in a row, counting from earlier frames too, or the frame began on the over time-out |
| dark | out | logic | The last frame began on the dark time-out |
| counting | out | logic | High for exactly the clocks whose packets are counted |
| dump | out | logic | One pulse for each packet dumped |

count, over and dark change only when done rises, and hold until the next frame ends. rst_n clears every
output and abandons a frame in progress without a done pulse.

## Use

### One frame

1. Set frame[16:0] to the frame length (100,000 clocks for 100 ms at 1 MHz).
2. Assert start for one clock.
3. When counting rises, read vint at a fixed delay after the rising clock edge (100 ns is used here), before
   clk falls.
4. When done rises, read vint again at the same delay, then count, over and dark.
5. The reading is count + (vint at done − vint at counting)·Cf/Q, in packets, and the current is
   reading·Q/(frame·T).

A start that does not follow a running frame (after reset, power-up, a stopped clock or an idle gap) is held
off until a decision of 1 is followed by a decision of 0. This puts the loop back in its interval after vint
has been driven to a rail or the photodiode has been forward biased. From the upper rail the hold-off lasts a
few clocks. From the lower rail it lasts until the photocurrent has raised vint to vth, Cf·(vth − vint)/I.
With no light, it ends after 40,000 clocks with dark set. With the decisions held at 1 by light above full
scale, it ends after 256 clocks with over set. done therefore follows every start.

At power-up, and after a supply dip that stops the bias, the summing node is held at vss until the bias has
started and the supply has passed about 1.39 V, where the OTA's input pair has its headroom, and is released
1.5 us to 5.1 us after both in a 10 us ramp, at its virtual ground with vint on one of its rails. Ramps of 10 us
to 30 ms were run. After a 10 us ramp the clamp let go 8.5 us to 13.7 us from the ramp's start (ff_hot, ss_cold),
vint was on its upper rail at every corner, and with 20 nA the dumps brought it into its interval 5 to 8 clocks
after reset's release. After ramps of 1 ms and 10 ms the clamp let go as the supply passed 1.38 V to 1.39 V
(tt, ss_cold). After ramps of 100 us to 30 ms vint was on its lower rail (0.17 V to 0.31 V) and the summing node
within 0.32 mV of 0 V; 20 nA then raised vint to vth, and count plus residue over 100 clocks that opened before
the light came within 0.05 to 0.09 packet of the light's charge over Q at tt, ss_cold and ff_hot. From the lower
rail the first hold-off lasts Cf·(vth − vint)/I: 0.5 nA takes about 430 to 750 clocks, and below about 5 pA to
9 pA it ends on the dark time-out. The powerup bench counts 20 nA over the 26 clocks from 40.2 us after a 10 us
ramp, and the powerup_slow bench counts it after ramps of 1 ms and 10 ms, each within 1 of the light's charge
over Q at every corner (table below). A supply dip to 0 V of 1 us or 10 us while running at 20 nA left the
summing node within 0.3 mV of 0 V and the count + residue of the 26 clocks from 40 us after the supply was back
within 0.015 packet of I·N·T/Q. (`signoff sim signoff/culmen_count.toml powerup_slow --corner CORNER` and the
same for powerup on commit f1ab41e, and the runs outside the rows of doc/notes/powerup-clamp.md, Slow supply
ramps.)

### Back-to-back frames

A start asserted while a frame runs, or while it is held off, begins the next frame directly after the last
counted clock of the running one, with no gap and no hold-off. The clock in which done rises is then the first
counted clock of the next frame, so the vint reading taken after done ends one frame and starts the next. A
dark frame that is subtracted from a light frame must follow it this way.

### Special cases

| Case | Behaviour |
|---|---|
| frame = 0 | The start is ignored. No frame begins and done does not follow. A running or queued frame is not affected. |
| start during the hold-off | Queues the next frame, as during a running frame |
| light above full scale (Q/T, 50.6 nA to 69.9 nA) | over is set for every frame with a counted clock in the run of ones once the run reaches 32, and the run carries across frame boundaries |
| clock stopped | The loop stops with it. The next start is held off as above. |
| reset during a frame | Every output clears and no done follows |

### Gain trim

Q is set by the packet capacitor and vref. It differs from 60 fC by the amounts in the gain error
plot below, so the count has a gain error of the same size before trim. Trim belongs to firmware, as a factor
applied to the reading.

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit f79d067 (`signoff run
signoff/culmen_count.toml`), unless it names another run. Transistor figures are from ngspice with the core as
Magic extracts it (capacitance only) and the bias block, the comparator and the phase logic as netlists. In
the closed-loop runs the phase logic's registers and delay lines are event models with delays taken from the
kit cells at the same corner, and the gates that drive the switches are kit cells. Supply power counts every
logic cell as a transistor. Model figures are from the real-number model in Icarus, with every parameter taken
from block runs at the same corner by the same bench run.

| Figure | Condition | Limit | Result (worst) | Where | Source |
|---|---|---|---|---|---|
| INL, count + residue | 0.5 nA to 45 nA, 256 clocks a current | 0.25 %FS | 0.0253 | ff_hot | extracted core |
| INL under mismatch | five fixed-seed samples at tt | 0.25 %FS | 0.0225 | tt sample 2 | extracted core |
| INL at typical | stretch row | 0.1 %FS | 0.0183 | tt | extracted core |
| count less I·N·T/Q | five currents, 256 clocks | 1 count | 0.510 | ff_hot | extracted core |
| count less I·N·T/Q, one frame | 20 nA, the product's frame control | 1 count | 0.327 | tt | extracted core |
| count less I·N·T/Q after power-up | 10 us supply ramp from 0 V, 20 nA, 26 clocks from 40.2 us | 1 count | 0.701 | tt | extracted core |
| count + residue less I·t/Q after a slow power-up | 1 ms supply ramp from 0 V, clock stopped, reset held and dark through it, 20 nA from 3 us after it, 100 clocks from 2.2 us after it | 1 count | 0.0728 | tt | extracted core |
| the same | 10 ms supply ramp | 1 count | 0.0700 | tt | extracted core |
| reading less I·N·T/Q | 10 nA to 45 nA, 256 clocks | 0.05% of the reading | 0.091, not met | ff_hot, 45 nA | extracted core |
| summing-node leakage | dark, clock running, 300 clocks | 2 pA | 0.0051 | ff_hot | extracted core |
| summing-node leakage under mismatch | 8 fixed-seed samples at ff_hot, as the drift of a 100 ms dark frame, mean + 3σ | 0.25 V | 0.277, not met on this draw | ff_hot | extracted core |
| integrator phase margin | both switch states, at vth and at both ends of the vint range, nothing on vint but the comparator and wiring | 60° min | 62.76 | ss_cold | schematic of the core's parts |
| OTA open-loop gain | over the vint range at 85 C | 74 dB min | 75.7 | ff_hot | schematic of the core's parts |
| bias start-up | 10 us supply ramp from zero and after dips to 0 V of 1 us and 10 us, to 2% | 20 us | 14.30 | ss_cold | bias block, loaded by the core and the comparator |
| supply power | 45 nA, 1 MHz | 150 uW | 73.4 | tt | extracted core |
| 45 pA reading | 100 ms light less 100 ms dark, 85 C | 5% | 0.0039 | ff_hot at 85 C | model |
| 11 pA reading | the same, stretch row | 5% | 0.0082 | ff_hot at 85 C | model |
| count less I·N·T/Q | five currents, 256 clocks | 1 count | 0.490 | tt | model |
| count less I·N·T/Q, the product's frame | five currents, start, hold-off and 256 counted clocks | 1 count | 0.831 | ss_cold | model |
| model against transistors | one frame at 20 nA, count | 1 count | 0 | every corner | model and extracted core |
| model against transistors | the same frame, count + residue | 0.05 packet | 0.033 | ff_hot | model and extracted core |

The phase margin rises with capacitance on vint, to 69.89 degrees at ss_cold with 0.2 pF, and a dump then
settles more slowly (doc/notes/loop-margin.md).

The leakage under mismatch misses on this run's eight samples. They are other parts than in earlier runs: the
bias block's headroom sense adds devices ahead of the core in the netlist, so each sample draws other OTA
mismatch, while the OTA is unchanged. The bias block of commit 6476763 gives 0.243 V on the same eight seeds, and
32 samples of this circuit give 0.223 V (`signoff sim signoff/culmen_count.toml leak --corner ff_hot --samples
32` on commit f79d067, doc/notes/powerup-clamp.md). The row stays open in signoff/pending.

The reading falls below I·N·T/Q as the current rises, by the amounts below (inl bench, in % of the reading):

| Corner | 10 nA | 20 nA | 30 nA | 45 nA |
|---|---|---|---|---|
| tt | -0.010 | -0.042 | -0.053 | -0.080 |
| ss_cold | -0.031 | -0.036 | -0.060 | -0.091 |
| ff_hot | -0.038 | -0.033 | -0.063 | -0.091 |

While vint ramps, the OTA holds the summing node within its tracking error I·(1 + C_L/Cf)/gm of 0 V, 0.55 mV at
45 nA and tt, and b carries that voltage on about 88 fF into each packet (doc/notes/reading-gain.md). The count
alone stays within one packet, and the INL with the residue within 0.03 %FS, but the reading less I·N·T/Q misses
its 0.05% from 30 nA up, and the model, which does not hold this term, reads the 20 nA frame up to 0.033 packet
above the transistors.

Q, the gain of the converter, is measured by the packet measurement of each bench run (convert bench):

| Corner | Q (fC) | Cf/Q (1/V) | Full scale Q/T (nA) | Low-light Q (fC) | Low-light full scale (nA) |
|---|---|---|---|---|---|
| tt | 59.762 | 8.059 | 59.76 | 5.968 | 5.97 |
| ss_cold | 69.924 | 8.053 | 69.92 | 7.382 | 7.38 |
| ff_hot | 50.635 | 8.078 | 50.64 | 4.769 | 4.77 |

### Transfer and INL

![transfer and INL](transfer-inl.png)

The points are the inl bench's readings on transistors at each corner. The lines are the model over 124
currents from 11 pA to 45 nA (`make sweep` at commit 3a3c5cb, recorded in doc/model-sweep.csv). The model holds
no device that bends the transfer, so its lines show the loop alone, and the transistor INL of about 0.02 %FS
belongs to the devices, most of it the reading's fall with current above.

### Range

![range](range.png)

From 0.5 nA to 45 nA the points are the inl bench's readings on transistors, as reading·Q/(N·T) against the
current, with Q from the same bench's packet measurement. At 45 pA and 11 pA they are the model's 100 ms light
frame less a 100 ms dark frame at 85 C.

### Gain error before trim

![gain error](gain-error.png)

Q is set by the MIM capacitor and vref, so the gain error before trim follows the MIM's corner. Against 60 fC,
Q is -0.40% at tt, +16.5% at ss_cold and -15.6% at ff_hot, and the low-light Q against 6 fC -0.53%, +23.0% and
-20.5%. The count is 1/Q times the charge, so its gain error is of the same size and opposite sign. The low-light
packet spreads wider over the corners than the 60 fF one.

At tt, Q is 59.743 fC at -40 C, 59.750 fC at 27 C and 59.754 fC at 85 C (`signoff sim signoff/culmen_count.toml
convert --corner tt --at temp=-40,85` on a clean clone of commit c115000, and the CI run), a drift of 1.4 ppm/K. The low-light Q is
5.961, 5.963 and 5.966 fC, 7.1 ppm/K.

### Against a reset converter

![charge balancing against integrate and reset](reset-converter.png)

The model's transfer at tt is set beside a light-to-frequency converter that integrates on the same Cf to one
packet's worth of charge and then resets for 1 us. The reset converter loses the photocharge of every reset,
so its transfer bends by I·t_reset/Q, 37% at 45 nA. Charge balancing has no reset and no such bend.

## Noise

The noise of the clocked circuit is not simulated, since ngspice's devices are silent in transient, and no
noise figure is given here.

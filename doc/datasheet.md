# culmen-count datasheet

culmen-count converts the current of a photodiode into a count of charge packets, for the ambient-light
peripheral of a microcontroller. It is built on SKY130 and runs from one supply of 1.62 V to 1.98 V with a
1 MHz clock. The photodiode's cathode is the summing node of an integrator whose output (vint) is never
reset. Each rising clock edge samples a comparator that watches vint against a threshold, and each decision of
1 dumps one packet of about 60 fC into the summing node in the second half of that clock. The packet counter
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
| over | out | logic | The last frame held a run of 32 or more decisions of 1, or began on the over time-out |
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
has been driven to a rail or the photodiode has been forward biased. In range, the hold-off lasts a few
clocks. With no light, it ends after 40,000 clocks with dark set. With the decisions held at 1 by light above
full scale, it ends after 256 clocks with over set. done therefore follows every start.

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
| light above 60 nA in a frame | over is set for that frame and the next, since the run of ones carries across frame boundaries |
| clock stopped | The loop stops with it. The next start is held off as above. |
| reset during a frame | Every output clears and no done follows |

### Gain trim

Q is set by the packet capacitor, its wiring and vref. It differs from 60 fC by the amounts in the gain error
plot below, so the count has a gain error of the same size before trim. Trim belongs to firmware, as a factor
applied to the reading.

## Results

RESULTS

## Noise

The noise of the clocked circuit is not simulated, since ngspice's devices are silent in transient, and no
noise figure is given here.

# Real-number model and its tie to the transistors

The model (model/) runs the product's control RTL around real-number blocks in Icarus. Every parameter comes
from runs of the same bench at the same corner and temperature (benches/measure/blocks.py):

| Parameter | Block run |
|---|---|
| q, cf | packet measurement at 20 nA (16 stretches, each followed by one forced dump) |
| gain, offset, vint_low, vint_high | OTA inside the core, DC servo swept over vth - Q/Cf - 0.25 V to vth + Q/Cf + 0.1 V |
| delay, hysteresis, trip_centre | comparator alone, a slow ramp up and down across vth and two 10 mV steps |
| leak | dark reading of the whole circuit with the clock running, 300 clocks from the loop centre |
| vth, temp | operating point of the whole circuit, and the corner |

The comparator trips at trip_centre plus or minus half the hysteresis, so its offset from vth reaches the
loop. The leakage is (count + residue)·Q/(N·T) over the dark window, read as the leak bench reads it, with the
sign of a current into the summing node. The slope of vint with the clock stopped is run and printed beside it
(model_static_leak_pa) and not used, because a stopped clock holds the packet's top plate drooping through its
off switch, which a running clock never does, and cannot see anything that acts in idle clocks.

## Length of the dark reading

The leak bench and the model's dark reading take 300 clocks. At ff_hot and 85 C the leak bench read 0.13389 pA
over 300 clocks and 0.14613 pA over 1,000 clocks, 0.012 pA apart against the 0.02 pA allowed
(`signoff sim signoff/culmen_count.toml leak --corner ff_hot --samples 0`, and the same with a copy of the
configuration whose command is `python3 benches/leak.py --clocks 1000`, on the tree of commit e0f3313).

## Model against transistors

The convert bench runs one product frame at 20 nA on transistors and the same frame on the model, both from
vint preset to the centre of the loop interval at the first edge, with start sampled at that edge and vint
read 100 ns after counting and done rise. Whole counts agree at every corner (model_agree 0). Readings do not:

| Corner | Transistor reading | Model reading | Difference (packets) | x at start, transistor / model | x at end, transistor / model |
|---|---|---|---|---|---|
| tt | 68.7533 | 68.8951 | 0.142 | -0.409 / -0.397 | -0.655 / -0.501 |
| ss_cold | 60.5674 | 60.6904 | 0.123 | -0.299 / -0.291 | -0.732 / -0.601 |
| ff_hot | 78.2614 | 78.4098 | 0.148 | -0.252 / -0.244 | 0.010 / 0.166 |

`signoff sim signoff/culmen_count.toml convert --corner CORNER` on the trees of commits f8fbdac (ss_cold) and
e0f3313 (tt, ff_hot), and the same figures in the CI run of commit 7fe008c. The model reads within 0.002 packets of I·N·T/Q, the transistors about 0.2% below it.
The start states agree within 0.012 packets, so the difference is charge: the packet that the loop dumps is not
the packet that the measurement of 16 single dumps found. This is the fault of the drawn packet found in the
review of the built design (R25): the top plate's wiring adds about 13 fF to the packet, and part of its charge
reaches the summing node after vint is read, by an amount that follows the dump density. The model_reading row
(at most 0.05 packets) is missed at every corner and stands in signoff/pending until the packet is redesigned
with its summing-side plate at 0 V.

## Counts of the product's frame

The product's frame starts after a decision of 1 then a 0, near the bottom of the loop interval, so the count
alone can lie almost a packet from I·N·T/Q at low current. The model bench counts the five currents through
that frame as well as through the centre-preset window (row model_frame_count, at most 1):

| Corner | 0.5 nA | 10 nA | 20 nA | 30 nA | 45 nA |
|---|---|---|---|---|---|
| tt | -0.722 | -0.447 | 0.106 | 0.660 | -0.011 |
| ss_cold | -0.517 | -0.345 | 0.311 | -0.034 | 0.449 |
| ff_hot | -0.960 | -0.204 | -0.408 | 0.388 | 0.582 |

From the model bench in the CI run of commit 7fe008c (`.ci/run` on a clean clone), which gave the same figures at
tt and ff_hot as `signoff sim signoff/culmen_count.toml model --corner CORNER` on the tree of commit f8fbdac. The worst, -0.960
at 0.5 nA and ff_hot, is where one packet is 0.51 of I·N·T/Q: the frame counts 1 packet for 1.96.

The same frames were run on transistors at the ends of the range, outside CI, with `signoff sim
signoff/culmen_count.toml frames --corner CORNER` (benches/frames.py, on the tree of commit e0f3313 with
benches/frames.py added):

| Corner | Current | Hold-off (clocks) | count | count less I·N·T/Q | reading less I·N·T/Q | x at start | x at end |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.5 nA | 84 | 1 | -0.517 | 0.016 | -1.014 | -0.481 |
| ss_cold | 45 nA | 4 | 136 | -0.551 | -0.363 | 0.210 | 0.398 |
| ff_hot | 0.5 nA | 64 | 1 | -0.960 | 0.034 | -1.020 | -0.026 |
| ff_hot | 45 nA | 2 | 176 | -0.418 | -0.563 | 0.641 | 0.496 |

Every count is within 1 of I·N·T/Q, the worst again at 0.5 nA and ff_hot (0.960). The reading at 45 nA falls
0.27% (ss_cold) and 0.32% (ff_hot) below I·N·T/Q, the same fault of the packet as above.

## Planted faults on the model

guard_source_vref (the guard device's source on vref) puts 5.31 pA into the summing node at ff_hot and 85 C in
the running dark reading (5.41 pA static). The model's dark frame then drifts below the range where the OTA's
gain was taken, and read_45pa reads 5.68% (`signoff sim signoff/culmen_count.toml model --corner ff_hot --at
temp=85` on a patched copy of commit e0f3313), so its second fault entry still fails that row.

guard_idle (guard released in every clock) draws 7.90 pA out of the summing node in the running dark reading at
ff_hot and 85 C, where the static slope shows 1.21 pA into it. The model now takes the 7.90 pA, but read_45pa
stays at 0.0028% on the patched copy: the charge leaves the node in idle clocks of the light frame and of the
dark frame alike, so the loop balances it as light and the dark frame subtracts it. The light frame at 45 pA
has 55 fewer idle clocks in 100,000 than the dark frame, which moves the reading by about 4 fA. A fault entry of
guard_idle on read_45pa would therefore not be caught, and is not planted. It stands in signoff/pending with
this reason. The leak row still caught guard_idle then (7.90 pA against 2 pA).

Both figures above are from the one-plate packet. With the two-plate packet (commit 809b3b1 on), in the CI run of
commit 4142d87:

- guard_idle leaves b floating on the packet's MIM in idle clocks with t at vss and dump open, so guard's
  release moves b by a few mV and the dump device draws almost nothing from the summing node. leak reads
  0.109 pA at ff_hot with the fault, against 0.004 pA without it and 2 pA allowed. The entry on leak is a
  listed miss in signoff/pending; the same patch fails idle_moves of the phases deck (6 clocks at tt), entry
  guard_idle_moves.
- guard_source_vref holds b at vref between dumps, so each dump moves b from vref to the summing node as well
  as t from vss to vref, about twice the packet. The packet measurement's guard meter finds guard's device
  joining b to vref and refuses, so every bench that starts from a packet measurement, leak and model among
  them, gives no value, and signoff counts no value as no catch. Both entries are listed misses in
  signoff/pending. In signoff/core.toml the same patch fails packet_step: 0.270 V against 0.12 V to 0.133 V
  at tt (`signoff sim signoff/core.toml core_step --corner tt` on a patched copy of commit 4142d87).
- No planted circuit fault now moves a figure of the model. One needs a slip that raises the hot leakage
  while the packet stays within the guard meter's 2%, which is not planted yet.

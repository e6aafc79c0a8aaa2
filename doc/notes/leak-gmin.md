# Leakage at ff_hot against gmin

The kit's junction models and ngspice's gmin both put conductance across the junctions on the summing node,
and ngspice's default gmin of 1e-12 S across a junction biased at 1.8 V alone passes about 2 pA. The leak row
is only trusted if it does not depend on gmin, so the leak bench was run once more at ff_hot with gmin lowered
from ngspice's 1e-12 to 1e-15, outside CI.

| Run | gmin | leak_pa | leak_signed_pa | static_pa |
|---|---|---|---|---|
| CI's run, `signoff run signoff/culmen_count.toml` | 1e-12 (default) | 0.010411 | 0.010411 | 0.010407 |
| `signoff sim signoff/gmin.toml leak --corner ff_hot` | 1e-15 | 0.010351 | 0.010351 | 0.010348 |

Both runs are of commit 8376eed. signoff/gmin.toml was a copy of signoff/culmen_count.toml whose `[spice]`
options read `method=gear trtol=1 klu gmin=1e-15`; the run's header carried gmin=1e-15. The copy was not kept.
The figures of CI's run are from its command log.

The two figures differ by 0.00006 pA, within the 0.1 pA that the design review sets for this run. The leakage
left is about 10 fA, in the direction of a photocurrent, with no dump in the 1,000 dark clocks.

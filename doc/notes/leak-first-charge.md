# Dark reading moved by the packet's first charge

On the first run of the leak bench on the extracted core (`signoff sim signoff/culmen_count.toml leak --corner
ff_hot`, on the sources of commit 3b9f5c9 without the fix below), leak_pa was 1.83 pA against at most 2 pA.
The same run with `--schematic` gave 0.010 pA.

Cause: the bench clock started low, so the packet's top plate sat at the operating point that the off
switches left it, well below vref, until phi1 first closed in clock 0. The drawn core has 3.3 fF of wiring
between the top plate and sum, and 1.7 fF between the top plate and vint, so that first charge moved vint by
about 5 mV just after the first reading. Every reading of every bench carried the same step, which in a dark
reading over 1,000 clocks looks like 1.8 pA. In use the clock runs before a window, and the plate is at vref
before every edge.

Fix: the bench clock (measure/circuit.py, `clock_source`) starts high and falls 50 ns into the run, while the
registers are still in reset, so phi1 charges the plate from the operating point on. The same run at commit 3b9f5c9 gave
leak_pa = 0.144 pA and a static slope of 0.29 pA. The static figure is the top plate drooping through the
off dump switch at 85 C while the clock is stopped, coupled into sum by the same 3.3 fF.

# Photodiode bench model in forward bias

benches/photodiode.spice models the photodiode as a current source, a B-source for the dark current and a
diode element that carries the kit's junction capacitance with no current of its own. Two changes concern
forward bias alone, which the summing node reaches when vint rails or the supply dips, and neither moves any
figure taken at zero or reverse bias.

| Case | Cause | Change |
|---|---|---|
| ngspice stopped on a time step too small with the summing node resting at 0.267 V of forward bias, in the start-up deck after a supply dip and in the step from 160 nA (doc/notes/powerup-clamp.md, doc/notes/frame-control.md) | fc and fcs default to 0.5, so both the area and the sidewall capacitance change from the depletion formula to its straight extension at 0.5 times 0.5348 V | fc and fcs of 0.9 move that change to 0.48 V, past the 0.33 V that 80 nA of forward current needs |
| with the planted fault guard_idle, the operating point that gives vth in every bench printed `Error: 0, -inf out of range for -` from the dark-current B-source at ff_hot (CI run of commit 04accf4), which the benches' log check refuses, so the leak bench gave no value | a Newton step far from the solution took the exponential of the diode voltage over its thermal voltage out of range | past 40 thermal voltages the exponential goes on along its tangent (.func forward), which only a Newton step far from any solution reaches |

With both changes the patched copy's leak bench ran at ff_hot and read 0.110 pA (`signoff sim
signoff/culmen_count.toml leak --corner ff_hot --samples 0` on a copy of commit ce54427's tree with
tests/faults/guard_idle.patch applied and the logic rebuilt).

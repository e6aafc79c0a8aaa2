"""The whole circuit as the benches run it, with the phase logic's event form, against every cell a transistor at a
tight time step: forced decisions for slow and fast clock edges and uneven duty, and a short closed loop."""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, circuit, ngspice
from measure.reading import run_difference, sample

# About half a packet a clock, so the forced pattern leaves vint near where it started.
CURRENT = 32e-9
DECISIONS = (0, 1, 1, 0, 1, 0, 0, 1)
SHAPES = ((1e-9, 0.4), (1e-9, 0.6), (5e-9, 0.4), (5e-9, 0.6))
PRESET = 0.85

# The decision input changes either early in the high phase of the clock before it is sampled, which is
# where a coarse step can race it through the decision register at the falling edge, or late in the low phase.
CHANGES = (0.3, 0.8)

# the settings that showed no runt dump where the benches' settings once did. Gear steps at ngspice's trtol of 7
# took 247 s of CPU for the tight closed loop at tt and 94 s for a forced run, against 373 s and 121 s for
# trapezoidal steps at the benches' trtol of 1 (Sparse 1.3, decks of the CI run of commit 4142d87, two
# runs at once), and moved vint_difference_mv at tt from 0.0795 to 0.0836.
TIGHT_STEP = 1e-9
TIGHT_OPTIONS = "chgtol=1e-16 method=gear trtol=7"

# closed loop at a current where most clocks dump, from vint near vth
LOOP_CURRENT = 45e-9
LOOP_CLOCKS = 16
LOOP_PRESET = 0.80


def label(rise, duty):
    return f"{rise * 1e9:g}ns_{duty * 100:.0f}pct"


def decision_source():
    points, level = [(0, 0)], 0
    for clock, decision in enumerate(DECISIONS):
        if decision != level:
            at = circuit.edge(clock - 1) + CHANGES[clock % 2] * circuit.PERIOD if clock else 0
            points += [(at, level), (at + 2e-9, decision)]
            level = decision
    return "vdecision decision_drive 0 pwl(" + " ".join(f"{at:.12g} {{{value}*vdd}}" for at, value in points) + ")"


def run(corner, rise, duty, tight):
    name = f"{'tight' if tight else 'bench'}_{label(rise, duty)}"
    clocks = len(DECISIONS)
    body = "\n".join([
        f"xpd iin 0 photodiode iph={CURRENT:.6g}",
        decision_source(),
        "rdecision decision_drive decision 1k",
        f".ic v(vint)={PRESET} v(iin)=0",
    ])
    logic = "cells" if tight else "events"
    path = circuit.deck(name, corner, body, clocks + 1, circuit.edge(clocks) + 0.1 * circuit.PERIOD, forced=True,
                        clock=circuit.clock_source(range(clocks + 1), rise, duty),
                        step=TIGHT_STEP if tight else circuit.STEP, options=TIGHT_OPTIONS if tight else None, logic=logic)
    circuit.simulate(path, corner, logic)
    times, vint, dump = circuit.waveforms(corner, name)
    readings = sample(times, vint, [circuit.edge(clock) for clock in range(clocks + 1)])
    return circuit.pulses_per_clock(times, dump, clocks, corner.vdd), readings


def closed_loop(corner, tight):
    name = f"{'tight' if tight else 'bench'}_closed_loop"
    logic = "cells" if tight else "events"
    body = "\n".join([
        f"xpd iin 0 photodiode iph={LOOP_CURRENT:.6g}",
        f".ic v(vint)={LOOP_PRESET} v(iin)=0",
    ])
    path = circuit.deck(name, corner, body, LOOP_CLOCKS + 1, circuit.edge(LOOP_CLOCKS) + 0.1 * circuit.PERIOD,
                        step=TIGHT_STEP if tight else circuit.STEP, options=TIGHT_OPTIONS if tight else None, logic=logic)
    circuit.simulate(path, corner, logic)
    times, vint, dump = circuit.waveforms(corner, name)
    readings = sample(times, vint, [circuit.edge(clock) for clock in range(LOOP_CLOCKS + 1)])
    return circuit.pulses_per_clock(times, dump, LOOP_CLOCKS, corner.vdd), readings


def main():
    corner = circuit.corner()
    ngspice.set_priority(LOOP_CLOCKS)
    jobs = [(rise, duty, tight) for rise, duty in SHAPES for tight in (False, True)]
    with ThreadPoolExecutor(len(jobs) + 2) as pool:
        loops = {tight: pool.submit(closed_loop, corner, tight) for tight in (True, False)}
        results = dict(zip(jobs, pool.map(lambda job: run(corner, *job), jobs)))
        loop, tight_loop = loops[False].result(), loops[True].result()

    worst_clocks, worst_vint = 0, 0.0
    print(f"forced decisions: {' '.join(map(str, DECISIONS))}")
    for rise, duty in SHAPES:
        pulses, vint = results[(rise, duty, False)]
        tight_pulses, tight_vint = results[(rise, duty, True)]
        clocks, difference = run_difference(tight_pulses, tight_vint, pulses, vint)
        name = label(rise, duty)
        print(f"{name}: dump pulses a clock {' '.join(map(str, pulses))}, tight {' '.join(map(str, tight_pulses))}")
        print(f"{name}_differing_clocks = {clocks}")
        print(f"{name}_vint_difference_mv = {difference * 1e3:.4f}")
        worst_clocks, worst_vint = max(worst_clocks, clocks), max(worst_vint, difference)
    print(f"differing_clocks = {worst_clocks}")
    print(f"vint_difference_mv = {worst_vint * 1e3:.4f}")

    clocks, difference = run_difference(tight_loop[0], tight_loop[1], loop[0], loop[1])
    print(f"closed loop at {LOOP_CURRENT * 1e9:g} nA: dump pulses a clock {' '.join(map(str, loop[0]))}, "
          f"tight {' '.join(map(str, tight_loop[0]))}")
    print(f"closed_loop_differing_clocks = {clocks}")
    print(f"closed_loop_vint_difference_mv = {difference * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"time_step: {error}")

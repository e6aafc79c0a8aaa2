"""Whole circuit powered from 0 V by a supply ramp with no initial condition, then a constant current counted, with
Q from its own packet measurement.

With no argument the supply ramps in 10 us, the light starts at 12 us and reset is released at 15.2 us, and the
dumps of the 26 clocks from 40.2 us are counted against I*N*T/Q. With --slow the supply ramps in 1 ms and in
10 ms, with the clock stopped, reset held and the photodiode dark through each ramp; the clock starts 1.2 us after
the ramp, the light 3 us after it, reset is released 5.1 us after it, and count plus residue over the 100 clocks
from the clock's second rising edge, which opens before the light, is set against the light's charge in those
clocks over Q."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError, circuit, ngspice
from measure.reading import check_window, count_error, reading, sample, state

CURRENT = 20e-9
RAMP = 10e-6
LIGHT = 12e-6
RESET = 15.2e-6

# counted clocks, from the rising edge at 40.2 us to the one at 66.2 us
FIRST_CLOCK = 40
CLOCKS = 26

SLOW_RAMPS = (1e-3, 10e-3)
SLOW_CLOCK = 1e-6
SLOW_LIGHT = 3e-6
SLOW_RESET_CLOCKS = 4
SLOW_WINDOW = 100
LIGHT_RISE = 10e-9

# Longest time step of the slow runs. The clock's edges are breakpoints, and through a ramp the clock is stopped
# and the circuit follows the supply. At tt one clock against the clocked runs' 50 ns moved the reading after
# the 10 ms ramp by 0.001 packet and cut the run from 212 s to 31 s.
SLOW_STEP = circuit.PERIOD


def sources(clocks, path=circuit.ROOT / "benches/sources.spice", ramp=RAMP, reset=RESET, rising=None):
    """The bench sources with the supply ramped from 0 V, the clock through a kit buffer on that supply and reset
    held through the ramp; the reference and the pin load stay as benches/sources.spice has them. The clock rises
    at the edges listed in rising, or at every edge below clocks."""
    text = Path(path).read_text()
    changes = {
        "vsupply vdd 0 {vdd}": f"vsupply vdd 0 pwl(0 0 {ramp:.9g} {{vdd}})",
        "rclock clock_drive clk 100":
            "xclock_buffer clock_drive 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__clkbuf_1\nrclock clock_buffered clk 100",
        "* reset released 100 ns before the first rising edge": "* reset held through the ramp",
        "vreset reset_drive 0 pwl(0 0 {first_edge-100n} 0 {first_edge-98n} {vdd})":
            f"vreset reset_drive 0 pwl(0 0 {reset:.9g} 0 {reset + 2e-9:.9g} {{vdd}})",
    }
    for old, new in changes.items():
        if text.count(old) != 1:
            raise MeasureError(f"{path} has no single line '{old}'")
        text = text.replace(old, new)
    return text + "\n" + circuit.clock_source(range(clocks) if rising is None else rising)


def light(start):
    return "\n".join([
        "* photodiode, dark until the light steps to a constant current",
        "xpd iin 0 photodiode iph=0",
        f"ilight iin 0 pwl(0 0 {start:.9g} 0 {start + LIGHT_RISE:.9g} {CURRENT:.6g})",
    ])


def measures(lit, at, label, end):
    """The light from lit, the summing node and vint at at, named sum_LABEL and vint_LABEL, and the summing node
    at end, named sum_end."""
    return "\n".join([
        light(lit),
        f".meas tran sum_{label} find v(iin) at={at:.9g}",
        f".meas tran vint_{label} find v(vint) at={at:.9g}",
        f".meas tran sum_end find v(iin) at={end:.9g}",
    ])


def powerup(corner, vth):
    """(summing node and vint 2 us after the ramp, summing node at the end, dumps a clock, vint at the edges)."""
    name = "powerup"
    clocks = FIRST_CLOCK + CLOCKS
    stop = circuit.edge(clocks) + 0.1 * circuit.PERIOD
    body = measures(LIGHT, RAMP + 2e-6, "after_ramp", circuit.edge(clocks))
    path = circuit.deck(name, corner, body, clocks + 1, stop, saved=["v(iin)"], sources=sources(clocks + 1))
    log = circuit.simulate(path, corner)
    found = ngspice.values(log, ["sum_after_ramp", "vint_after_ramp", "sum_end"])
    times, vint, dump = circuit.waveforms(corner, name)
    pulses = circuit.dumps_per_clock(times, dump, clocks, corner.vdd)
    edges = sample(times, vint, [circuit.edge(clock) for clock in range(FIRST_CLOCK, clocks + 1)])
    return found, sum(pulses[FIRST_CLOCK:]), edges


def slow_clocks(ramp):
    """(first rising edge of the clock, first and last edges of the window) for a ramp."""
    start = math.ceil((ramp + SLOW_CLOCK - circuit.FIRST_EDGE) / circuit.PERIOD - 1e-6)
    return start, start + 1, start + 1 + SLOW_WINDOW


def slow_powerup(corner, ramp):
    """({measure: value}, dumps in the window, vint at the window's first and last edges, light's time in it)."""
    name = f"powerup_{ramp * 1e3:g}ms"
    start, first, last = slow_clocks(ramp)
    lit = ramp + SLOW_LIGHT
    stop = circuit.edge(last) + 0.1 * circuit.PERIOD
    body = measures(lit, lit, "at_light", circuit.edge(last))
    reset = circuit.edge(start + SLOW_RESET_CLOCKS) - 100e-9
    text = sources(last + 1, ramp=ramp, reset=reset, rising=range(start, last + 1))
    path = circuit.deck(name, corner, body, last + 1, stop, step=SLOW_STEP, saved=["v(iin)"], sources=text)
    log = circuit.simulate(path, corner)
    found = ngspice.values(log, ["sum_at_light", "vint_at_light", "sum_end"])
    times, vint, dump = circuit.waveforms(corner, name)
    pulses = circuit.dumps_per_clock(times, dump, last, corner.vdd)
    if any(pulses[:first]):
        raise MeasureError(f"{name}: a packet was dumped before the window")
    edges = sample(times, vint, [circuit.edge(first), circuit.edge(last)])
    lit_time = circuit.edge(last) - lit - LIGHT_RISE / 2
    return found, sum(pulses[first:]), edges, lit_time


def main_fast():
    corner = circuit.corner()
    ngspice.set_priority(FIRST_CLOCK + CLOCKS)
    vth = circuit.threshold(corner)
    with ThreadPoolExecutor(1) as pool:
        measuring = pool.submit(circuit.packet_measurement, corner, CURRENT, vth)
        found, count, edges = powerup(corner, vth)
        measured = measuring.result()
    packet = measured.packet
    error = count_error(count, CURRENT, CLOCKS, circuit.PERIOD, packet.q)

    circuit.print_packet(measured, vth)
    print(f"sum_after_ramp_v = {found['sum_after_ramp']:.6f}")
    print(f"vint_after_ramp_v = {found['vint_after_ramp']:.6f}")
    print(f"sum_end_v = {found['sum_end']:.6f}")
    print(f"vint_start_v = {edges[0]:.6f}")
    print(f"vint_end_v = {edges[-1]:.6f}")
    print(f"count = {count}")
    print(f"ideal_count = {count - error:.6f}")
    print(f"count_err = {abs(error):.6f}")

    # the reading needs vint inside its window at every edge of the counted clocks
    try:
        check_window(edges, vth, packet.q_over_cf)
    except MeasureError as error:
        print(f"powerup: no reading, {error}")
    else:
        print(f"reading = {reading(count, edges[0], edges[-1], packet.cf_over_q):.6f}")
        print(f"x_start = {state(edges[0], vth, packet.cf_over_q):.6f}")
        print(f"x_end = {state(edges[-1], vth, packet.cf_over_q):.6f}")


def main_slow(ramps):
    corner = circuit.corner()
    ngspice.set_priority(max(slow_clocks(ramp)[2] for ramp in ramps))
    vth = circuit.threshold(corner)
    with ThreadPoolExecutor(len(ramps) + 1) as pool:
        measuring = pool.submit(circuit.packet_measurement, corner, CURRENT, vth)
        runs = [pool.submit(slow_powerup, corner, ramp) for ramp in ramps]
        results = [run.result() for run in runs]
        measured = measuring.result()
    packet = measured.packet
    circuit.print_packet(measured, vth)
    for ramp, (found, count, edges, lit_time) in zip(ramps, results):
        label = f"{ramp * 1e3:g}ms"
        value = reading(count, edges[0], edges[1], packet.cf_over_q)
        ideal = CURRENT * lit_time / packet.q
        print(f"sum_at_light_{label}_mv = {found['sum_at_light'] * 1e3:.4f}")
        print(f"vint_at_light_{label}_v = {found['vint_at_light']:.6f}")
        print(f"sum_end_{label}_mv = {found['sum_end'] * 1e3:.4f}")
        print(f"vint_start_{label}_v = {edges[0]:.6f}")
        print(f"vint_end_{label}_v = {edges[1]:.6f}")
        print(f"count_{label} = {count}")
        print(f"reading_{label} = {value:.6f}")
        print(f"ideal_count_{label} = {ideal:.6f}")
        print(f"count_err_{label} = {abs(value - ideal):.6f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slow", action="store_true", help="ramps of 1 ms and 10 ms in place of 10 us")
    arguments = parser.parse_args()
    if arguments.slow:
        main_slow(SLOW_RAMPS)
    else:
        main_fast()


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"powerup: {error}")

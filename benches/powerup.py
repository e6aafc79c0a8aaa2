"""Whole circuit powered from 0 V by a 10 us supply ramp with no initial condition, then a constant current counted
over a window a few tens of microseconds after the ramp, with Q from its own packet measurement."""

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


def sources(clocks, path=circuit.ROOT / "benches/sources.spice"):
    """The bench sources with the supply ramped from 0 V, the clock through a kit buffer on that supply and reset
    held through the ramp; the reference and the pin load stay as benches/sources.spice has them."""
    text = Path(path).read_text()
    changes = {
        "vsupply vdd 0 {vdd}": f"vsupply vdd 0 pwl(0 0 {RAMP:.9g} {{vdd}})",
        "rclock clock_drive clk 100":
            "xclock_buffer clock_drive 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__clkbuf_1\nrclock clock_buffered clk 100",
        "* reset released 100 ns before the first rising edge": "* reset held through the ramp",
        "vreset reset_drive 0 pwl(0 0 {first_edge-100n} 0 {first_edge-98n} {vdd})":
            f"vreset reset_drive 0 pwl(0 0 {RESET:.9g} 0 {RESET + 2e-9:.9g} {{vdd}})",
    }
    for old, new in changes.items():
        if text.count(old) != 1:
            raise MeasureError(f"{path} has no single line '{old}'")
        text = text.replace(old, new)
    return text + "\n" + circuit.clock_source(range(clocks))


def powerup(corner, vth):
    """(summing node and vint 2 us after the ramp, summing node at the end, dumps a clock, vint at the edges)."""
    name = "powerup"
    clocks = FIRST_CLOCK + CLOCKS
    stop = circuit.edge(clocks) + 0.1 * circuit.PERIOD
    body = "\n".join([
        "* photodiode, dark until the light steps to a constant current",
        "xpd iin 0 photodiode iph=0",
        f"ilight iin 0 pwl(0 0 {LIGHT:.9g} 0 {LIGHT + 10e-9:.9g} {CURRENT:.6g})",
        f".meas tran sum_after_ramp find v(iin) at={RAMP + 2e-6:.9g}",
        f".meas tran vint_after_ramp find v(vint) at={RAMP + 2e-6:.9g}",
        f".meas tran sum_end find v(iin) at={circuit.edge(clocks):.9g}",
    ])
    path = circuit.deck(name, corner, body, clocks + 1, stop, saved=["v(iin)"], sources=sources(clocks + 1))
    log = circuit.simulate(path, corner)
    found = ngspice.values(log, ["sum_after_ramp", "vint_after_ramp", "sum_end"])
    times, vint, dump = circuit.waveforms(corner, name)
    pulses = circuit.dumps_per_clock(times, dump, clocks, corner.vdd)
    edges = sample(times, vint, [circuit.edge(clock) for clock in range(FIRST_CLOCK, clocks + 1)])
    return found, sum(pulses[FIRST_CLOCK:]), edges


def main():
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"powerup: {error}")

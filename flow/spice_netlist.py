"""Write a Yosys JSON netlist of kit standard cells as an ngspice subcircuit with supply pins."""

import argparse
import json
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ["vdd", "vss"]


class NetlistError(Exception):
    pass


def kit_pins(path):
    """{cell name: [pin, ...]} from the .subckt lines of the kit's SPICE library."""
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} holds no .subckt")
    return pins


def node_name(name):
    return re.sub(r"\W+", "_", name).strip("_").lower() or "net"


def bit_names(module):
    """A node name for every bit number: ports first, then named wires, then what Yosys left unnamed."""
    names, taken = {}, set(SUPPLIES)

    def claim(bit, name):
        if bit in names or isinstance(bit, str):
            return
        candidate, count = name, 1
        while candidate in taken:
            count += 1
            candidate = f"{name}_{count}"
        names[bit] = candidate
        taken.add(candidate)

    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            claim(bit, node_name(name if len(port["bits"]) == 1 else f"{name}_{index}"))
    wires = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, wire in wires:
        for index, bit in enumerate(wire["bits"]):
            label = name if len(wire["bits"]) == 1 else f"{name}_{index}"
            claim(bit, "net" if wire.get("hide_name") else node_name(label))
    return names


def port_list(module):
    ports = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}; only inputs and outputs are written")
        count = len(port["bits"])
        ports += [node_name(name if count == 1 else f"{name}_{index}") for index in range(count)]
    return ports


def instances(module, names, pins):
    """(instance name, cell type, [(pin, node)] in the order of the kit's .subckt line, output pins) of every cell."""
    found, uses = [], {}
    for port in module["ports"].values():
        for bit in port["bits"]:
            uses[bit] = uses.get(bit, 0) + 1
    taken = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {cell_name} is {kind}, which has no .subckt in the kit's SPICE library")
        connections = cell["connections"]
        signal_pins = [pin for pin in pins[kind] if pin not in POWER]
        if extra := sorted(set(connections) - set(signal_pins)):
            raise NetlistError(f"cell {cell_name} ({kind}) connects {', '.join(extra)}, which its .subckt lacks")
        nodes = []
        for pin in pins[kind]:
            if pin in POWER:
                nodes.append((pin, POWER[pin]))
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is unconnected")
            if isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to the constant {bits[0]}")
            uses[bits[0]] = uses.get(bits[0], 0) + 1
            nodes.append((pin, names[bits[0]]))
        instance = "x" + node_name(cell_name)
        if cell.get("hide_name"):
            driven = [bits[0] for pin, bits in connections.items()
                      if cell.get("port_directions", {}).get(pin) == "output" and bits and not isinstance(bits[0], str)]
            instance = "x" + (names[driven[0]] if driven else "cell")
        while instance in taken:
            instance += "_"
        taken.add(instance)
        outputs = {pin for pin, direction in cell.get("port_directions", {}).items() if direction == "output"}
        found.append((instance, kind, nodes, outputs))
    if lonely := sorted(names[bit] for bit, count in uses.items() if count < 2):
        raise NetlistError(f"nets with a single connection: {', '.join(lonely)}")
    return found


def instance_line(instance, kind, nodes):
    return " ".join([instance, *(node for _, node in nodes), kind])


def instance_lines(module, names, pins):
    return [instance_line(instance, kind, nodes) for instance, kind, nodes, _ in instances(module, names, pins)]


def module_of(design, top):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"the Yosys netlist has no module {top}")
    return module


def netlist(design, top, pins, source):
    module = module_of(design, top)
    names = bit_names(module)
    body = instance_lines(module, names, pins)
    if not body:
        raise NetlistError(f"module {top} holds no cells")
    header = [
        f"* {top}: generated by flow/spice_netlist.py from the Yosys netlist of {source}, do not edit",
        f".subckt {top} {' '.join(SUPPLIES + port_list(module))}",
    ]
    return "\n".join(header + body + [".ends", ""])


# event form
# The gates that drive the packet's switches stay kit cells, so the switches see the cells' own edges. Every
# other cell runs as an XSPICE event model whose delays the bench measures on the kit cells at its corner.
SWITCH_PORTS = ("dump", "guard", "phi1", "drive", "drive_b", "phi1_low", "drive_low", "drive_low_b")
REGISTERS = {
    "sky130_fd_sc_hd__dfrtp_1": ("CLK", "rise"),
    "sky130_fd_sc_hd__dfrtn_1": ("CLK_N", "fall"),
}
GATES = {
    "sky130_fd_sc_hd__clkbuf_1": ("d_buffer", ["A"], "X"),
    "sky130_fd_sc_hd__buf_1": ("d_buffer", ["A"], "X"),
    "sky130_fd_sc_hd__dlygate4sd3_1": ("d_buffer", ["A"], "X"),
    "sky130_fd_sc_hd__inv_1": ("d_inverter", ["A"], "Y"),
    "sky130_fd_sc_hd__clkinv_1": ("d_inverter", ["A"], "Y"),
    "sky130_fd_sc_hd__and2_1": ("d_and", ["A", "B"], "X"),
    "sky130_fd_sc_hd__and2b_1": ("d_and", ["~A_N", "B"], "X"),
    "sky130_fd_sc_hd__or2_1": ("d_or", ["A", "B"], "X"),
    "sky130_fd_sc_hd__nand2_1": ("d_nand", ["A", "B"], "Y"),
    "sky130_fd_sc_hd__nor2_1": ("d_nor", ["A", "B"], "Y"),
}
TINY = "1e-12"


def event_netlist(design, top, pins, source):
    """(netlist text, timing table) of the event form of top, named top_events."""
    module = module_of(design, top)
    names = bit_names(module)
    cells = instances(module, names, pins)
    ports = port_list(module)
    missing = [port for port in SWITCH_PORTS if port not in ports]
    if missing:
        raise NetlistError(f"module {top} has no port {', '.join(missing)}")

    def output_pin(kind):
        if kind in REGISTERS:
            return "Q"
        if kind in GATES:
            return GATES[kind][2]
        raise NetlistError(f"{kind} has no event model here")

    drivers, events = [], []
    for instance, kind, nodes, outputs in cells:
        switch = any(pin in outputs and node in SWITCH_PORTS for pin, node in nodes)
        (drivers if switch else events).append((instance, kind, nodes))
        if not switch:
            output_pin(kind)
    if not events:
        raise NetlistError(f"module {top} has no cell for the event form")
    outputs_of = {instance: outputs for instance, _, _, outputs in cells}

    driven = {dict(nodes)[output_pin(kind)] for _, kind, nodes in events}
    analog_readers = {node for instance, _, nodes in drivers for pin, node in nodes
                      if pin not in POWER and pin not in outputs_of[instance]}
    bridged_out = sorted(net for net in driven if net in analog_readers or net in ports)
    analog = set(ports) | set(bridged_out)
    analog |= {node for instance, _, nodes in drivers for pin, node in nodes if pin in outputs_of[instance]}

    def digital(net):
        return f"{net}_event" if net in analog else net

    lines = [
        f"* {top}_events: generated by flow/spice_netlist.py from the Yosys netlist of {source}, do not edit",
        f".subckt {top}_events {' '.join(SUPPLIES + ports)}",
        "",
        "* inputs",
        ".model event_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
    ]
    crossing = sorted({node for _, kind, nodes in events for pin, node in nodes
                       if pin not in POWER and pin != output_pin(kind) and node in analog and node not in driven})
    lines.append(f"aevent_input [{' '.join(crossing)}] [{' '.join(digital(net) for net in crossing)}] event_input")

    timing = {"instances": [], "bridges": []}
    lines += ["", "* event cells"]
    for instance, kind, nodes in events:
        pinned = dict(nodes)
        output = pinned[output_pin(kind)]
        rise, fall = f"event_rise_{instance}", f"event_fall_{instance}"
        if output in bridged_out:
            rise, fall = f"({rise}-event_ramp_rise_{output}/2)", f"({fall}-event_ramp_fall_{output}/2)"
        rise, fall = f"max({rise},{TINY})", f"max({fall},{TINY})"
        model = f"event_{instance}"
        if kind in REGISTERS:
            clock, edge = REGISTERS[kind]
            clock_node = digital(pinned[clock])
            lines += [
                f".model {model} d_dff(clk_delay={TINY} set_delay={TINY} reset_delay={{{fall}}} "
                f"rise_delay={{{rise}}} fall_delay={{{fall}}})",
                f"a{instance[1:]} {digital(pinned['D'])} {'' if edge == 'rise' else '~'}{clock_node} null "
                f"~{digital(pinned['RESET_B'])} {digital(output)} null {model}",
            ]
            causes, clock_edge, reset = [pinned[clock]], edge, pinned["RESET_B"]
        else:
            primitive, gate_inputs, _ = GATES[kind]
            wired = [("~" if pin.startswith("~") else "") + digital(pinned[pin.lstrip("~")]) for pin in gate_inputs]
            source_text = wired[0] if primitive in ("d_buffer", "d_inverter") else f"[{' '.join(wired)}]"
            lines += [
                f".model {model} {primitive}(rise_delay={{{rise}}} fall_delay={{{fall}}})",
                f"a{instance[1:]} {source_text} {digital(output)} {model}",
            ]
            causes, clock_edge, reset = [pinned[pin.lstrip("~")] for pin in gate_inputs], None, None
        timing["instances"].append({"instance": instance, "cell": kind, "output": output, "causes": causes,
                                    "edge": clock_edge, "reset": reset, "rise": f"event_rise_{instance}",
                                    "fall": f"event_fall_{instance}"})

    lines += ["", "* outputs"]
    for net in bridged_out:
        ramp_rise, ramp_fall = f"event_ramp_rise_{net}", f"event_ramp_fall_{net}"
        lines += [
            f".model event_output_{net} dac_bridge(out_low=0 out_high={{vdd}} t_rise={{{ramp_rise}}} "
            f"t_fall={{{ramp_fall}}})",
            f"aevent_output_{net} [{digital(net)}] [{net}] event_output_{net}",
        ]
        timing["bridges"].append({"net": net, "rise": ramp_rise, "fall": ramp_fall})

    lines += ["", "* switch drivers"]
    lines += [instance_line(*driver) for driver in drivers]
    timing["digital"] = {net: digital(net) for _, kind, nodes in events for pin, net in nodes if pin not in POWER}
    return "\n".join(lines + [".ends", ""]), timing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("kit", help="the kit's standard-cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--top", default="ctrl_phase")
    parser.add_argument("--source", default="rtl/")
    parser.add_argument("--events", action="store_true",
                        help="write the event form, and its timing table beside it as OUTPUT with .json")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    table = output.with_suffix(".json")
    try:
        design = json.loads(Path(arguments.json).read_text())
        if arguments.events:
            text, timing = event_netlist(design, arguments.top, kit_pins(arguments.kit), arguments.source)
            table.write_text(json.dumps(timing, indent=1) + "\n")
        else:
            text = netlist(design, arguments.top, kit_pins(arguments.kit), arguments.source)
    except KeyError as error:
        output.unlink(missing_ok=True)
        table.unlink(missing_ok=True)
        sys.exit(f"spice_netlist: {arguments.json} is not a Yosys netlist, it lacks {error}")
    except json.JSONDecodeError as error:
        output.unlink(missing_ok=True)
        table.unlink(missing_ok=True)
        sys.exit(f"spice_netlist: {arguments.json} is not JSON: {error}")
    except (OSError, ValueError, NetlistError) as error:
        output.unlink(missing_ok=True)
        table.unlink(missing_ok=True)
        sys.exit(f"spice_netlist: {error}")
    output.write_text(text)


if __name__ == "__main__":
    main()

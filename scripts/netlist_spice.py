import argparse
import json
import re
import sys
from pathlib import Path


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


SEQUENCER_PORTS = (["rst_n", "clk", "valid_ra", "dec_ra", "done", "valid_s2", "dec_a", "dec_b", "dec_i",
                    "en_ra", "amp", "en_s2"]
                   + bus("ctl_p", 7) + bus("ctl_m", 7)
                   + bus("a_pos", 5) + bus("a_neg", 5) + bus("b_pos", 5) + bus("b_neg", 5)
                   + bus("dout", 10) + ["drdy", "vdd", "vss"])

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(RuntimeError):
    pass


def read_pin_orders(text):
    """Pin order of every subcircuit in a SPICE library, with continuation lines joined."""
    orders = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError("no .subckt found in the cell library")
    return orders


def read_mos_counts(text):
    """Number of MOS devices in every subcircuit of a SPICE library."""
    counts = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            name = words[1]
            counts[name] = 0
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm" and any(word in MOS_MODELS for word in words):
            counts[name] += 1
    return counts


def count_mos(netlist, mos_counts):
    """MOS devices of a netlist of library cells, from the instance lines of its subcircuit."""
    total = 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if words[-1] not in mos_counts:
            raise NetlistError(f"{words[0]} is a {words[-1]}, which the cell library does not hold")
        total += mos_counts[words[-1]]
    return total


def net_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_")


def bit_index(net, position):
    """The declared index of a bit, from Yosys's offset and direction of a vector."""
    offset = net.get("offset", 0)
    if net.get("upto"):
        return offset + len(net["bits"]) - 1 - position
    return offset + position


def scalar_ports(module):
    """Every port bit under its flattened name (ctl_p[3] becomes ctl_p3), with its net bit."""
    ports = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        vector = module.get("netnames", {}).get(name, port)
        for i, bit in enumerate(bits):
            ports[name if len(bits) == 1 else f"{name}{bit_index(vector, i)}"] = bit
    return ports


def top_module(design, top):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the Yosys JSON")
    return modules[top]


def convert(design, pin_orders, top, port_order, keep=None):
    """The SPICE subcircuit of the netlist, of the cells in keep only where it is given."""
    module = top_module(design, top)
    names = net_names(module, port_order)
    node = node_namer(names)

    # INSTANCES
    lines = [f".subckt {top} " + " ".join(port_order)]
    for instance, cell in sorted(module.get("cells", {}).items()):
        if keep is None or instance in keep:
            lines.append(instance_line(instance, cell, pin_orders, node))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def net_names(module, port_order):
    """Net name of every bit: ports under their flattened names, other named nets after Yosys."""

    # PORTS
    ports = scalar_ports(module)
    signal_order = [port for port in port_order if port not in SUPPLIES.values()]
    if sorted(ports) != sorted(signal_order):
        missing = sorted(set(signal_order) - set(ports))
        extra = sorted(set(ports) - set(signal_order))
        raise NetlistError(f"port mismatch: missing {missing}, unexpected {extra}")
    names = {}
    for port, bit in ports.items():
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit}; map it to a tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net; insert a buffer")
        names[bit] = port

    # NET NAMES
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = net_name(name if len(bits) == 1 else f"{name}[{bit_index(net, i)}]")
    return names


def node_namer(names):
    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"undefined net bit {bit!r}")
        return names.setdefault(bit, f"n{bit}")
    return node


def instance_line(instance, cell, pin_orders, node):
    kind = cell["type"]
    if kind not in pin_orders:
        raise NetlistError(f"cell {instance} is a {kind}, which the cell library does not hold")
    connections = cell.get("connections", {})
    nodes = []
    for pin in pin_orders[kind]:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
        elif pin in connections and len(connections[pin]) == 1:
            nodes.append(node(connections[pin][0]))
        else:
            raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
    unknown = set(connections) - set(pin_orders[kind])
    if unknown:
        raise NetlistError(f"{instance} ({kind}) has pins {sorted(unknown)} that the library does not")
    return f"X{net_name(instance)} " + " ".join(nodes) + f" {kind}"


# MIXED VIEW
# A cell stays at transistor level where it receives a net from an analog block, where its timing races an
# analog handshake (the strobe gates, the token and mark latches, the decision latches and the clear), or
# where it lies in the cone of logic that drives a net into an analog block or drdy. The rest, the code
# arithmetic and its output latches, runs in Icarus.
ANALOG_INPUTS = ("clk", "valid_ra", "dec_ra", "done", "valid_s2", "dec_a", "dec_b", "dec_i")
ANALOG_OUTPUTS = re.compile(r"(en_ra|amp|en_s2|ctl_[pm]\d|[ab]_(pos|neg)\d|drdy)$")
RACING = re.compile(r"_open_gate$|^g_strobe\d+_strobe_gate$|_pass_|_mark_|_latch_|^g_decision\d+_"
                    r"|^dec_\w+_delay$|^clear_gate$|^reset_gate$|_idle_gate$")
LOGIC_MODULE = "sequencer_logic"


def cell_pins(instance, cell):
    """(pin, direction, bit) of every pin of a cell."""
    directions = cell.get("port_directions")
    if not directions:
        raise NetlistError(f"{instance} has no pin directions in the Yosys JSON")
    return [(pin, directions[pin], bits[0]) for pin, bits in cell["connections"].items()]


def split_cells(module):
    """Instances kept at transistor level, and instances that run in Icarus."""
    ports = scalar_ports(module)
    cells = module.get("cells", {})
    missing = [name for name in ANALOG_INPUTS if name not in ports]
    if missing:
        raise NetlistError(f"no port {', '.join(missing)} for the analog inputs")
    received = {ports[name] for name in ANALOG_INPUTS}
    driver = {bit: instance for instance, cell in cells.items()
              for _, direction, bit in cell_pins(instance, cell) if direction == "output"}
    transistor = {instance for instance, cell in cells.items()
                  if RACING.search(instance) or any(direction == "input" and bit in received
                                                    for _, direction, bit in cell_pins(instance, cell))}

    # cones of the outputs into analog blocks, down to the latches
    pending = [driver[bit] for name, bit in ports.items() if ANALOG_OUTPUTS.match(name) and bit in driver]
    visited = set()
    while pending:
        instance = pending.pop()
        if instance in visited:
            continue
        visited.add(instance)
        transistor.add(instance)
        if RACING.search(instance):
            continue
        pending += [driver[bit] for _, direction, bit in cell_pins(instance, cells[instance])
                    if direction == "input" and bit in driver]
    return transistor, set(cells) - transistor


def read_pin_loads(text):
    """Input capacitance of every pin of every cell in a Liberty file, in farads."""
    loads, cell, pin = {}, None, None
    for line in text.splitlines():
        words = line.replace("(", " ").replace(")", " ").replace(":", " ").replace(";", " ").split()
        if len(words) >= 2 and words[0] == "cell":
            cell, pin = words[1].strip('"'), None
        elif len(words) >= 2 and words[0] == "pin" and cell:
            pin = words[1].strip('"')
        elif len(words) == 2 and words[0] == "capacitance" and cell and pin:
            loads[(cell, pin)] = float(words[1]) * 1e-12
    if not loads:
        raise NetlistError("no pin capacitance found in the Liberty file")
    return loads


def mixed_view(design, pin_orders, pin_loads, top, port_order):
    """The subcircuit with its logic cells in one d_cosim instance behind bridges, and the Verilog of those cells.

    Each net into the logic keeps the Liberty input capacitance of the pins that it drives there.
    """
    module = top_module(design, top)
    names = net_names(module, port_order)
    node = node_namer(names)
    transistor, logic = split_cells(module)
    cells = module.get("cells", {})

    # CROSSINGS
    driver, readers = {}, {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if port["direction"] == "input":
                driver[bit] = "pin"
            else:
                readers.setdefault(bit, set()).add("pin")
    load = {}
    for instance, cell in cells.items():
        side = "logic" if instance in logic else "transistor"
        for pin, direction, bit in cell_pins(instance, cell):
            if direction == "output":
                driver[bit] = side
            elif isinstance(bit, int):
                readers.setdefault(bit, set()).add(side)
                if side == "logic":
                    load[bit] = load.get(bit, 0.0) + pin_loads[(cell["type"], pin)]
    into = sorted((bit for bit, seen in readers.items() if "logic" in seen and driver.get(bit) != "logic"),
                  key=node)
    out = sorted((bit for bit, side in driver.items() if side == "logic" and readers.get(bit, set()) - {"logic"}),
                 key=node)
    if not into or not out:
        raise NetlistError("the logic part has no input or no output")

    # SPICE
    lines = [f".subckt {top}_mixed " + " ".join(port_order)]
    lines += [instance_line(instance, cells[instance], pin_orders, node) for instance in sorted(transistor)]
    lines.append("* gate inputs of the logic part")
    lines += [f"cin_{node(bit)} {node(bit)} vss {load[bit]:.4g}" for bit in into]
    lines += [
        f"abridge_in [{' '.join(node(bit) for bit in into)}] [{' '.join(node(bit) + '_logic' for bit in into)}] "
        f"{top}_to_logic",
        f"alogic [{' '.join(node(bit) + '_logic' for bit in into)}] [{' '.join(node(bit) + '_logic' for bit in out)}] "
        f"{LOGIC_MODULE}",
        f"abridge_out [{' '.join(node(bit) + '_logic' for bit in out)}] [{' '.join(node(bit) for bit in out)}] "
        f"{top}_from_logic",
        f".model {top}_to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12",
        f".model {top}_from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50e-12 t_fall=50e-12",
        f".ends {top}_mixed",
    ]
    spice = "\n".join(lines) + "\n"

    # VERILOG
    def wire(bit):
        return {"0": "1'b0", "1": "1'b1"}.get(bit) or node(bit)

    inner = sorted({node(bit) for instance in logic for _, _, bit in cell_pins(instance, cells[instance])
                    if isinstance(bit, int)} - {node(bit) for bit in into + out})
    verilog = [f"module {LOGIC_MODULE} ("]
    verilog.append(",\n".join([f"    input wire {node(bit)}" for bit in into]
                               + [f"    output wire {node(bit)}" for bit in out]))
    verilog.append(");")
    verilog += [f"    wire {name};" for name in inner]
    for instance in sorted(logic):
        cell = cells[instance]
        pins = ", ".join(f".{pin}({wire(bit)})" for pin, _, bit in sorted(cell_pins(instance, cell)))
        verilog.append(f"    {cell['type']} {instance} ({pins});")
    verilog += ["", "    initial $sdf_annotate(`SDF_FILE);", "endmodule"]
    return spice, "\n".join(verilog) + "\n", transistor


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json")
    parser.add_argument("library", help="the kit's standard-cell SPICE file, for pin orders")
    parser.add_argument("output")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--count", help="file for the number of MOS devices in the netlist")
    parser.add_argument("--mixed", metavar="VERILOG",
                        help="write the mixed view, with the Verilog of its logic part in this file")
    parser.add_argument("--liberty", help="Liberty file for the input loads of the logic part (with --mixed)")
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.json).read_text())
        library = Path(args.library).read_text()
        if args.mixed:
            if not args.liberty:
                raise NetlistError("--mixed needs --liberty")
            text, verilog, _ = mixed_view(design, read_pin_orders(library), read_pin_loads(Path(args.liberty).read_text()),
                                          args.top, SEQUENCER_PORTS)
            Path(args.mixed).write_text(f"// {LOGIC_MODULE}, the Icarus part of the mixed view, written from Yosys\n"
                                        f"`timescale 1ns/1ps\n" + verilog)
        else:
            text = convert(design, read_pin_orders(library), args.top, SEQUENCER_PORTS)
        devices = count_mos(text, read_mos_counts(library))
        if devices == 0:
            raise NetlistError("the netlist holds no MOS device")
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(f"* {args.top}, sg13g2_stdcell netlist written from Yosys\n" + text)
    if args.count:
        Path(args.count).write_text(f"{devices}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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


def convert(design, pin_orders, top, port_order):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the Yosys JSON")
    module = modules[top]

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

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"undefined net bit {bit!r}")
        return names.setdefault(bit, f"n{bit}")

    # INSTANCES
    lines = [f".subckt {top} " + " ".join(port_order)]
    for instance, cell in sorted(module.get("cells", {}).items()):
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
        lines.append(f"X{net_name(instance)} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json")
    parser.add_argument("library", help="the kit's standard-cell SPICE file, for pin orders")
    parser.add_argument("output")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--count", help="file for the number of MOS devices in the netlist")
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.json).read_text())
        library = Path(args.library).read_text()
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

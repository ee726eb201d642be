import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("netlist_spice", ROOT / "scripts" / "netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist_spice)

LIBRARY = """\
* small cell library
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""

PORTS = ["clk", "a", "y0", "y1", "q", "vdd", "vss"]


def module(ports=None, cells=None):
    """A flattened Yosys JSON module: an inverter from a to y[1] and a flip-flop on clk."""
    ports = ports or {
        "y": {"direction": "output", "bits": [4, 3]},
        "q": {"direction": "output", "bits": [5]},
        "a": {"direction": "input", "bits": [2]},
        "clk": {"direction": "input", "bits": [6]},
    }
    cells = cells or {
        "$abc$1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}},
        "state": {"type": "sg13g2_dfrbpq_1",
                  "connections": {"CLK": [6], "D": ["1"], "RESET_B": [7], "Q": [5]}},
        "$abc$2": {"type": "sg13g2_inv_1", "connections": {"A": ["0"], "Y": [4]}},
    }
    return {"modules": {"sequencer": {"ports": ports, "cells": cells,
                                      "netnames": {"clear_n": {"hide_name": 0, "bits": [7]}}}}}


def convert(design):
    return netlist_spice.convert(design, netlist_spice.read_pin_orders(LIBRARY), "sequencer", PORTS)


def instance(text, cell):
    return [line.split()[1:-1] for line in text.splitlines() if line.endswith(" " + cell)]


def test_ports_follow_the_table_order():
    text = convert(module())
    assert text.splitlines()[0] == ".subckt sequencer clk a y0 y1 q vdd vss"
    assert text.splitlines()[-1] == ".ends sequencer"


def test_pins_follow_the_library_order():
    text = convert(module())
    assert ["y0", "vss", "vdd", "vss"] in instance(text, "sg13g2_inv_1")
    assert ["y1", "a", "vdd", "vss"] in instance(text, "sg13g2_inv_1")
    assert instance(text, "sg13g2_dfrbpq_1") == [["q", "clk", "vdd", "clear_n", "vdd", "vss"]]


def test_nets_keep_their_declared_index():
    design = module()
    netnames = design["modules"]["sequencer"]["netnames"]
    netnames["token"] = {"hide_name": 0, "bits": [7, 8], "offset": 1}
    del netnames["clear_n"]
    design["modules"]["sequencer"]["cells"]["extra"] = {
        "type": "sg13g2_inv_1", "connections": {"A": [7], "Y": [8]}}
    text = convert(design)
    assert instance(text, "sg13g2_dfrbpq_1") == [["q", "clk", "vdd", "token_1", "vdd", "vss"]]
    assert ["token_2", "token_1", "vdd", "vss"] in instance(text, "sg13g2_inv_1")


def test_continuation_lines_are_joined():
    orders = netlist_spice.read_pin_orders(LIBRARY)
    assert orders["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_missing_port_fails():
    design = module()
    del design["modules"]["sequencer"]["ports"]["q"]
    with pytest.raises(netlist_spice.NetlistError, match="missing"):
        convert(design)


def test_shared_port_net_fails():
    design = module()
    design["modules"]["sequencer"]["ports"]["q"]["bits"] = [3]
    with pytest.raises(netlist_spice.NetlistError, match="share one net"):
        convert(design)


def test_unknown_cell_fails():
    design = module()
    design["modules"]["sequencer"]["cells"]["$abc$1"]["type"] = "sg13g2_inv_9"
    with pytest.raises(netlist_spice.NetlistError, match="does not hold"):
        convert(design)


def test_unconnected_pin_fails():
    design = module()
    del design["modules"]["sequencer"]["cells"]["state"]["connections"]["RESET_B"]
    with pytest.raises(netlist_spice.NetlistError, match="RESET_B"):
        convert(design)


def test_garbled_or_missing_input_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(module())[:200])
    output = tmp_path / "out.sp"
    assert netlist_spice.main([str(garbled), str(library), str(output)]) != 0
    assert netlist_spice.main([str(tmp_path / "none.json"), str(library), str(output)]) != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(module()))
    assert netlist_spice.main([str(good), str(empty), str(output)]) != 0
    assert not output.exists()


def test_sequencer_ports_match_the_block_table():
    table = (ROOT / "doc" / "blocks.md").read_text()
    row = re.search(r"^\| `sequencer` \| `([^`]*)` \|", table, re.MULTILINE).group(1).split()
    ports = []
    for i, word in enumerate(row):
        if word == "..":
            continue
        if i + 1 < len(row) and row[i + 1] == "..":
            stem, first = re.fullmatch(r"(\D+)(\d+)", word).groups()
            last = int(re.fullmatch(r"\D+(\d+)", row[i + 2]).group(1))
            ports += [f"{stem}{n}" for n in range(int(first), last)]
        else:
            ports.append(word)
    assert ports == netlist_spice.SEQUENCER_PORTS
    assert len(ports) == 59


def test_mos_count_sums_the_library_devices():
    counts = netlist_spice.read_mos_counts(LIBRARY + ".subckt sg13g2_nand2_1 Y A B VDD VSS\n"
                                           "XN0 Y A n VSS sg13_lv_nmos w=1u l=0.13u\n"
                                           "XN1 n B VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                           "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    assert counts == {"sg13g2_inv_1": 1, "sg13g2_dfrbpq_1": 0, "sg13g2_nand2_1": 3}
    netlist = "X1 a b vdd vss sg13g2_nand2_1\nX2 b c vdd vss sg13g2_inv_1\nX3 c a vdd vss sg13g2_nand2_1\n"
    assert netlist_spice.count_mos(netlist, counts) == 7


def test_mos_count_of_an_unknown_cell_fails():
    counts = netlist_spice.read_mos_counts(LIBRARY)
    with pytest.raises(netlist_spice.NetlistError, match="sg13g2_xor2_1"):
        netlist_spice.count_mos("X1 a b c vdd vss sg13g2_xor2_1\n", counts)


# MIXED VIEW
MIXED_LIBRARY = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
"""
ANALOG_IN = ["clk", "valid_ra", "dec_ra", "done", "valid_s2", "dec_a", "dec_b", "dec_i"]
MIXED_PORTS = ANALOG_IN + ["rst_n", "en_ra", "dout0", "vdd", "vss"]


def mixed_module():
    """A decision latch gate on dec_ra, a cone of two inverters to en_ra, and two inverters to dout0."""
    ports = {name: {"direction": "input", "bits": [10 + index]} for index, name in enumerate(ANALOG_IN)}
    ports |= {"rst_n": {"direction": "input", "bits": [30]}, "en_ra": {"direction": "output", "bits": [31]},
              "dout0": {"direction": "output", "bits": [32]}}

    def inv(a, y):
        return {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                "connections": {"A": [a], "Y": [y]}}

    cells = {
        "g_decision0_pair_one_latch_set_gate": {
            "type": "sg13g2_nor2_1", "port_directions": {"A": "input", "B": "input", "Y": "output"},
            "connections": {"A": [12], "B": [30], "Y": [40]}},
        "u1": inv(40, 41), "u2": inv(41, 31), "u3": inv(40, 42), "u4": inv(42, 32),
    }
    return {"modules": {"sequencer": {"ports": ports, "cells": cells,
                                      "netnames": {"decided": {"hide_name": 0, "bits": [40]}}}}}


def test_mixed_view_keeps_latches_and_analog_cones_at_transistor_level():
    module = mixed_module()["modules"]["sequencer"]
    transistor, logic = netlist_spice.split_cells(module)
    assert transistor == {"g_decision0_pair_one_latch_set_gate", "u1", "u2"}
    assert logic == {"u3", "u4"}


def test_mixed_view_bridges_the_crossing_nets_with_their_loads():
    loads = {("sg13g2_inv_1", "A"): 2e-15, ("sg13g2_nor2_1", "A"): 3e-15, ("sg13g2_nor2_1", "B"): 3e-15}
    spice, verilog, _ = netlist_spice.mixed_view(mixed_module(), netlist_spice.read_pin_orders(MIXED_LIBRARY), loads,
                                                 "sequencer", MIXED_PORTS)
    assert "abridge_in [decided] [decided_logic]" in spice
    assert "alogic [decided_logic] [dout0_logic] sequencer_logic" in spice
    assert "abridge_out [dout0_logic] [dout0]" in spice
    assert "cin_decided decided vss 2e-15" in spice
    assert [line.split()[0] for line in spice.splitlines() if line.startswith("X")] == \
        ["Xg_decision0_pair_one_latch_set_gate", "Xu1", "Xu2"]
    assert "input wire decided" in verilog and "output wire dout0" in verilog
    assert "sg13g2_inv_1 u3 (.A(decided), .Y(n42));" in verilog
    assert "$sdf_annotate" in verilog


def test_mixed_view_needs_pin_directions():
    design = mixed_module()
    del design["modules"]["sequencer"]["cells"]["u3"]["port_directions"]
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.split_cells(design["modules"]["sequencer"])


def test_read_pin_loads_reads_input_capacitance_in_farads():
    text = "cell (sg13g2_inv_1) {\n pin (A) {\n  direction : input;\n  capacitance : 0.0025;\n }\n}\n"
    assert netlist_spice.read_pin_loads(text) == {("sg13g2_inv_1", "A"): pytest.approx(2.5e-15)}
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.read_pin_loads("cell (x) { }")

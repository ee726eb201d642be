import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# instance: (device, "drain gate source body", w um, l um, fingers), or (cmim, "top bottom", w um, l um)
LATCH = {
    "Mtail": ("nmos", "tail_src bias vss vss", 20, 0.25, 4),
    "Mstop": ("nmos", "tail_mid stop_b tail_src vss", 16, 0.13, 8),
    "Mclk": ("nmos", "tail clk tail_mid vss", 16, 0.13, 8),
    "Cbias": ("cmim", "bias vss", 6, 6),
    "Minp": ("nmos", "dm inp tail vss", 8, 0.2, 4),
    "Minm": ("nmos", "dp inm tail vss", 8, 0.2, 4),
    "Mnp": ("nmos", "outp outm dp vss", 2, 0.13, 2),
    "Mnm": ("nmos", "outm outp dm vss", 2, 0.13, 2),
    "Mpp": ("pmos", "outp outm head vdd", 4, 0.13, 2),
    "Mpm": ("pmos", "outm outp head vdd", 4, 0.13, 2),
    "Mhead": ("pmos", "head stop vdd vdd", 8, 0.13, 4),
    "Mrop": ("pmos", "outp clk vdd vdd", 4, 0.13, 2),
    "Mrom": ("pmos", "outm clk vdd vdd", 4, 0.13, 2),
    "Mreq": ("pmos", "outp clk outm vdd", 4, 0.13, 1),
    "Mrdp": ("pmos", "dp clk vdd vdd", 1, 0.13, 1),
    "Mrdm": ("pmos", "dm clk vdd vdd", 1, 0.13, 1),
}

BIAS = {
    "Mref": ("pmos", "bias vss vdd vdd", 1, 8, 1),
    "Mdiode": ("nmos", "bias bias vss vss", 0.5, 0.25, 1),
    "Mdetp": ("pmos", "det vss vdd vdd", 0.15, 8, 1),
    "Mdetn": ("nmos", "det bias vss vss", 0.2, 0.25, 1),
    "Minvn": ("nmos", "push_b det vss vss", 0.3, 0.13, 1),
    "Minvp": ("pmos", "push_b det vdd vdd", 0.3, 0.13, 1),
    "Mpush": ("pmos", "bias push_b vdd vdd", 0.2, 0.5, 1),
    "Cdet": ("cmim", "vdd det", 1.14, 1.14),
}

TIMER = {
    "Mtail": ("nmos", "rsrc bias vss vss", 5, 0.25, 1),
    "Mamp": ("nmos", "rmid amp rsrc vss", 4, 0.13, 1),
    "Mclk": ("nmos", "rtail clk rmid vss", 4, 0.13, 1),
    "Mipp": ("nmos", "sm inp rtail vss", 1, 0.2, 1),
    "Mipm": ("nmos", "sm inm rtail vss", 1, 0.2, 1),
    "Mimp": ("nmos", "sp inp rtail vss", 1, 0.2, 1),
    "Mimm": ("nmos", "sp inm rtail vss", 1, 0.2, 1),
    "Mnp": ("nmos", "fp fm sp vss", 0.5, 0.13, 1),
    "Mnm": ("nmos", "fm fp sm vss", 0.5, 0.13, 1),
    "Mpp": ("pmos", "fp fm head vdd", 1, 0.13, 1),
    "Mpm": ("pmos", "fm fp head vdd", 1, 0.13, 1),
    "Mhead": ("pmos", "head vss vdd vdd", 2, 0.13, 1),
    "Mrop": ("pmos", "fp clk vdd vdd", 1, 0.13, 1),
    "Mrom": ("pmos", "fm clk vdd vdd", 1, 0.13, 1),
    "Mreq": ("pmos", "fp clk fm vdd", 1, 0.13, 1),
    "Mrdp": ("pmos", "sp clk vdd vdd", 0.25, 0.13, 1),
    "Mrdm": ("pmos", "sm clk vdd vdd", 0.25, 0.13, 1),
    "Clp": ("cmim", "fp vss", 9.5, 9.5),
    "Clm": ("cmim", "fm vss", 9.5, 9.5),
    "Cfix": ("cmim", "fm vss", 4.1, 4.1),
    **{name: spec for k in range(1, 8) for name, spec in ((f"Ct{k}", ("cmim", f"fm s{k}", 1.14, 1.14)),
                                                        (f"Me{k}", ("pmos", f"s{k} en{k} vdd vdd", 0.3, 0.13, 1)))},
    "Mdetn": ("nmos", "split fp vss vss", 0.3, 0.13, 1),
    "Mdetp": ("pmos", "split fp fm vdd", 1, 0.13, 1),
    "Mtwinn": ("nmos", "twin fm vss vss", 0.3, 0.13, 1),
    "Mtwinp": ("pmos", "twin fm fp vdd", 1, 0.13, 1),
    "Mb1n": ("nmos", "split_b split vss vss", 0.3, 0.13, 1),
    "Mb1p": ("pmos", "split_b split vdd vdd", 0.6, 0.13, 1),
    "Mb2n": ("nmos", "done split_b vss vss", 0.6, 0.13, 1),
    "Mb2p": ("pmos", "done split_b vdd vdd", 1.2, 0.13, 1),
    "Md1n1": ("nmos", "en1 trim0 vss vss", 0.3, 0.13, 1),
    "Md1n2": ("nmos", "en1 trim1 vss vss", 0.3, 0.13, 1),
    "Md1n3": ("nmos", "en1 trim2 vss vss", 0.3, 0.13, 1),
    "Md1p1": ("pmos", "d1a trim0 vdd vdd", 0.6, 0.13, 1),
    "Md1p2": ("pmos", "d1b trim1 d1a vdd", 0.6, 0.13, 1),
    "Md1p3": ("pmos", "en1 trim2 d1b vdd", 0.6, 0.13, 1),
    "Md2n1": ("nmos", "en2 trim1 vss vss", 0.3, 0.13, 1),
    "Md2n2": ("nmos", "en2 trim2 vss vss", 0.3, 0.13, 1),
    "Md2p1": ("pmos", "d2a trim1 vdd vdd", 0.6, 0.13, 1),
    "Md2p2": ("pmos", "en2 trim2 d2a vdd", 0.6, 0.13, 1),
    "Md3n1": ("nmos", "en3 trim2 vss vss", 0.3, 0.13, 1),
    "Md3n2": ("nmos", "en3 trim1 d3a vss", 0.3, 0.13, 1),
    "Md3n3": ("nmos", "d3a trim0 vss vss", 0.3, 0.13, 1),
    "Md3p1": ("pmos", "d3b trim2 vdd vdd", 0.6, 0.13, 1),
    "Md3p2": ("pmos", "en3 trim1 d3b vdd", 0.6, 0.13, 1),
    "Md3p3": ("pmos", "en3 trim0 d3b vdd", 0.6, 0.13, 1),
    "Md4n": ("nmos", "en4 trim2 vss vss", 0.3, 0.13, 1),
    "Md4p": ("pmos", "en4 trim2 vdd vdd", 0.6, 0.13, 1),
    "Md5n1": ("nmos", "en5 trim2 d5a vss", 0.3, 0.13, 1),
    "Md5n2": ("nmos", "d5a trim1 vss vss", 0.3, 0.13, 1),
    "Md5n3": ("nmos", "d5a trim0 vss vss", 0.3, 0.13, 1),
    "Md5p1": ("pmos", "en5 trim2 vdd vdd", 0.6, 0.13, 1),
    "Md5p2": ("pmos", "d5b trim1 vdd vdd", 0.6, 0.13, 1),
    "Md5p3": ("pmos", "en5 trim0 d5b vdd", 0.6, 0.13, 1),
    "Md6n1": ("nmos", "en6 trim2 d6a vss", 0.3, 0.13, 1),
    "Md6n2": ("nmos", "d6a trim1 vss vss", 0.3, 0.13, 1),
    "Md6p1": ("pmos", "en6 trim2 vdd vdd", 0.6, 0.13, 1),
    "Md6p2": ("pmos", "en6 trim1 vdd vdd", 0.6, 0.13, 1),
    "Md7n1": ("nmos", "en7 trim2 d7a vss", 0.3, 0.13, 1),
    "Md7n2": ("nmos", "d7a trim1 d7b vss", 0.3, 0.13, 1),
    "Md7n3": ("nmos", "d7b trim0 vss vss", 0.3, 0.13, 1),
    "Md7p1": ("pmos", "en7 trim2 vdd vdd", 0.6, 0.13, 1),
    "Md7p2": ("pmos", "en7 trim1 vdd vdd", 0.6, 0.13, 1),
    "Md7p3": ("pmos", "en7 trim0 vdd vdd", 0.6, 0.13, 1),
}

BOOST = {
    "Cb": ("cmim", "bt bb", 14, 14),
    "M1": ("pmos", "bt gate vdd bt", 0.5, 0.13, 1),
    "M3": ("nmos", "bb gate in vss", 1, 0.13, 1),
    "M5": ("pmos", "gate gx bt bt", 1, 0.13, 1),
    "M6": ("pmos", "gx se vdd vdd", 0.3, 0.13, 1),
    "M8": ("nmos", "gx se bb vss", 0.3, 0.13, 1),
    "M7": ("nmos", "gate vdd nd vss", 1, 0.13, 1),
    "M10": ("nmos", "nd seb vss vss", 1, 0.13, 1),
    "M2": ("nmos", "bb seb vss vss", 0.5, 0.13, 1),
}

SAMPLE = {
    "Msn1": ("nmos", "stop_b amp sn1 vss", 1.2, 0.13, 1),
    "Msn2": ("nmos", "sn1 done sn2 vss", 1.2, 0.13, 1),
    "Msn3": ("nmos", "sn2 closed vss vss", 1.2, 0.13, 1),
    "Msp1": ("pmos", "stop_b amp vdd vdd", 0.6, 0.13, 1),
    "Msp2": ("pmos", "stop_b done vdd vdd", 0.6, 0.13, 1),
    "Msp3": ("pmos", "stop_b closed vdd vdd", 0.6, 0.13, 1),
    "Mhn": ("nmos", "stop stop_b vss vss", 0.6, 0.13, 1),
    "Mhp": ("pmos", "stop stop_b vdd vdd", 1.2, 0.13, 1),
    "Md1n": ("nmos", "d1 done vss vss", 0.3, 1, 1),
    "Md1p": ("pmos", "d1 done vdd vdd", 0.3, 1, 1),
    "Md2n": ("nmos", "d2 d1 vss vss", 0.3, 1, 1),
    "Md2p": ("pmos", "d2 d1 vdd vdd", 0.3, 1, 1),
    "Md3n": ("nmos", "d3 d2 vss vss", 0.3, 1, 1),
    "Md3p": ("pmos", "d3 d2 vdd vdd", 0.3, 1, 1),
    "Md4n": ("nmos", "settled d3 vss vss", 0.3, 1, 1),
    "Md4p": ("pmos", "settled d3 vdd vdd", 0.3, 1, 1),
    "Man": ("nmos", "amp_b amp vss vss", 0.6, 0.13, 1),
    "Map": ("pmos", "amp_b amp vdd vdd", 0.6, 0.13, 1),
    "Mtn1": ("nmos", "set_b settled tn1 vss", 0.3, 0.13, 1),
    "Mtn2": ("nmos", "tn1 amp tn2 vss", 0.3, 0.13, 1),
    "Mtn3": ("nmos", "tn2 done vss vss", 0.3, 0.13, 1),
    "Mtp1": ("pmos", "set_b settled vdd vdd", 0.3, 0.13, 1),
    "Mtp2": ("pmos", "set_b amp vdd vdd", 0.3, 0.13, 1),
    "Mtp3": ("pmos", "set_b done vdd vdd", 0.3, 0.13, 1),
    "Mqn1": ("nmos", "open set_b qn1 vss", 0.3, 0.13, 1),
    "Mqn2": ("nmos", "qn1 open_b vss vss", 0.3, 0.13, 1),
    "Mqp1": ("pmos", "open set_b vdd vdd", 0.3, 0.13, 1),
    "Mqp2": ("pmos", "open open_b vdd vdd", 0.3, 0.13, 1),
    "Mbn1": ("nmos", "open_b amp bn1 vss", 0.3, 0.13, 1),
    "Mbn2": ("nmos", "bn1 open vss vss", 0.3, 0.13, 1),
    "Mbp1": ("pmos", "open_b amp vdd vdd", 0.3, 0.13, 1),
    "Mbp2": ("pmos", "open_b open vdd vdd", 0.3, 0.13, 1),
    "Mpn1": ("nmos", "pass amp_b vss vss", 0.6, 0.13, 1),
    "Mpn2": ("nmos", "pass open vss vss", 0.6, 0.13, 1),
    "Mpp1": ("pmos", "pp1 amp_b vdd vdd", 2.4, 0.13, 2),
    "Mpp2": ("pmos", "pass open pp1 vdd", 2.4, 0.13, 2),
    "Mbbn": ("nmos", "pass_b pass vss vss", 2, 0.13, 2),
    "Mbbp": ("pmos", "pass_b pass vdd vdd", 4, 0.13, 2),
    "Mln": ("nmos", "closed pass_b vss vss", 0.3, 0.13, 1),
    "Mlp": ("pmos", "closed pass_b vdd vdd", 0.6, 0.13, 1),
    "Mcn": ("nmos", "clk_b clk vss vss", 0.3, 0.13, 1),
    "Mcp": ("pmos", "clk_b clk vdd vdd", 0.6, 0.13, 1),
    "Mrn1": ("nmos", "pre_b pass rn1 vss", 1.2, 0.13, 1),
    "Mrn2": ("nmos", "rn1 clk_b vss vss", 1.2, 0.13, 1),
    "Mrp1": ("pmos", "pre_b pass vdd vdd", 0.6, 0.13, 1),
    "Mrp2": ("pmos", "pre_b clk_b vdd vdd", 0.6, 0.13, 1),
    "Meqa": ("pmos", "outp_a pre_b outm_a vdd", 1.5, 0.13, 1),
    "Meqb": ("pmos", "outp_b pre_b outm_b vdd", 1.5, 0.13, 1),
    "Mgn1": ("nmos", "set_pre_b clk gn1 vss", 0.3, 0.13, 1),
    "Mgn2": ("nmos", "gn1 amp_b vss vss", 0.3, 0.13, 1),
    "Mgp1": ("pmos", "set_pre_b clk vdd vdd", 0.3, 0.13, 1),
    "Mgp2": ("pmos", "set_pre_b amp_b vdd vdd", 0.3, 0.13, 1),
    "Mkn1": ("nmos", "charge set_pre_b kn1 vss", 0.3, 0.13, 1),
    "Mkn2": ("nmos", "kn1 charge_b vss vss", 0.3, 0.13, 1),
    "Mkp1": ("pmos", "charge set_pre_b vdd vdd", 0.3, 0.13, 1),
    "Mkp2": ("pmos", "charge charge_b vdd vdd", 0.3, 0.13, 1),
    "Mhn1": ("nmos", "charge_b amp_b hn1 vss", 0.6, 0.13, 1),
    "Mhn2": ("nmos", "hn1 charge vss vss", 0.6, 0.13, 1),
    "Mhp1": ("pmos", "charge_b amp_b vdd vdd", 0.6, 0.13, 1),
    "Mhp2": ("pmos", "charge_b charge vdd vdd", 0.6, 0.13, 1),
    "Mcpa": ("pmos", "outp_a charge_b vdd vdd", 1, 0.13, 1),
    "Mcma": ("pmos", "outm_a charge_b vdd vdd", 1, 0.13, 1),
    "Mcpb": ("pmos", "outp_b charge_b vdd vdd", 1, 0.13, 1),
    "Mcmb": ("pmos", "outm_b charge_b vdd vdd", 1, 0.13, 1),
    "Mpan": ("nmos", "outp_a gate_p inp vss", 4, 0.13, 2),
    "Mman": ("nmos", "outm_a gate_m inm vss", 4, 0.13, 2),
    "Mpbn": ("nmos", "outp_b gate_p inp vss", 4, 0.13, 2),
    "Mmbn": ("nmos", "outm_b gate_m inm vss", 4, 0.13, 2),
}

DECISION = {
    "Man1": ("nmos", "qp outp vss vss", 0.9, 0.13, 1),
    "Man2": ("nmos", "qp qm vss vss", 0.9, 0.13, 1),
    "Map1": ("pmos", "qpa outp vdd vdd", 0.9, 0.13, 1),
    "Map2": ("pmos", "qp qm qpa vdd", 0.9, 0.13, 1),
    "Mbn1": ("nmos", "qm outm vss vss", 0.9, 0.13, 1),
    "Mbn2": ("nmos", "qm qp vss vss", 0.9, 0.13, 1),
    "Mbp1": ("pmos", "qma outm vdd vdd", 0.9, 0.13, 1),
    "Mbp2": ("pmos", "qm qp qma vdd", 0.9, 0.13, 1),
    "Mdn1": ("nmos", "dec_b qm vss vss", 0.3, 0.13, 1),
    "Mdp1": ("pmos", "dec_b qm vdd vdd", 0.6, 0.13, 1),
    "Mdn2": ("nmos", "dec dec_b vss vss", 0.6, 0.13, 1),
    "Mdp2": ("pmos", "dec dec_b vdd vdd", 1.2, 0.13, 1),
    "Mnn1": ("nmos", "none qp vss vss", 0.3, 0.13, 1),
    "Mnn2": ("nmos", "none qm vss vss", 0.3, 0.13, 1),
    "Mnp1": ("pmos", "nonea qp vdd vdd", 0.6, 0.13, 1),
    "Mnp2": ("pmos", "none qm nonea vdd", 0.6, 0.13, 1),
    "Mvn1": ("nmos", "valid none vss vss", 0.6, 0.13, 1),
    "Mvn2": ("nmos", "valid closed vss vss", 0.6, 0.13, 1),
    "Mvp1": ("pmos", "valida none vdd vdd", 1.2, 0.13, 1),
    "Mvp2": ("pmos", "valid closed valida vdd", 1.2, 0.13, 1),
}
# not in the schematic: shorted dummies at both ends of the input pair
LATCH_DUMMY = ("nmos", "vss vss vss vss", 2, 0.2, 1)

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}   # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}                 # 5 is TopVia1
LABEL = 25

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# PITCHES, um
GRID = 0.005
GATE_COLUMN = 0.30   # gate contact beyond the active edge
GAP = 0.25           # between device footprints
TAP = 0.40
TRACK = 0.44         # Metal3
RISER = 0.50         # Metal4
CAP_GAP = 2.0        # between Metal5 plates, for the TopMetal1 space


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def pad(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, level, x, y):
    size = 0.42 if level == 5 else 0.19
    pad(cell, VIA[level], x, y, size, size)


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high, with pads big enough to stand alone in between."""
    for level in range(low, high):
        via(cell, level, x, y)
        if level > low:
            pad(cell, METAL[level], x, y, 0.38, 0.38)


# DEVICE LIBRARY
def device_name(kind, w, l, fingers=1):
    return f"{kind}_w{w:g}_l{l:g}_ng{fingers}".replace(".", "p")


class Library:
    def __init__(self, wanted):
        BUILD.mkdir(parents=True, exist_ok=True)
        listing, gds = BUILD / "devices.json", BUILD / "devices.gds"
        text = json.dumps(sorted({json.dumps(one) for one in wanted}))
        if not gds.exists() or not listing.exists() or listing.read_text() != text:
            listing.write_text(text)
            python = os.environ.get("PYTHON_EXE", "python3")
            subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(listing), str(gds)], check=True)
        self.cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}

    def shapes(self, name, layer):
        found = {tuple(map(tuple, polygon.bounding_box())) for polygon in self.cells[name].polygons
                 if (polygon.layer, polygon.datatype) == layer}
        return sorted(found)


def pcell(spec, share=1):
    kind, _, w, l, *fingers = spec
    if kind == "cmim":
        # A MIM of 1.14 um square is just under MIM.f's 1.3 um2, so it is drawn up to 10 nm longer.
        while w * l < 1.3:
            l = round(l + GRID, 3)
        return [device_name(kind, w, l), "cmim", {"w": f"{w}u", "l": f"{l}u"}]
    # a single finger is shared by halving its width
    fingers = max(1, fingers[0] // share)
    w = round(w / share, 4)
    return [device_name(kind, w, l, fingers), kind, {"w": f"{w}u", "l": f"{l}u", "ng": fingers}]


# ROWS
# Every terminal is brought to Metal2 and dropped by a vertical strap onto its net's Metal3 track in
# the row's band. Nets that reach more than one row are joined by a Metal4 riser.
class Row:
    def __init__(self, kind, cap_top=0.0):
        self.kind = kind
        self.cap_top = cap_top
        self.caps = []
        self.mirror = []
        self.under = []
        self.shadow = {}
        self.cell = gdstk.Cell(f"row{len(ROWS)}")
        self.pins = []
        self.x = 0.0
        self.height = 0.0
        self.bodies = []
        self.last_tap = 0.0
        self.order = []
        ROWS.append(self)

    def skip(self, width):
        self.x = snap(self.x + width)

    def pin(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))

    def mos(self, spec, nets, flip=False, share=1, swap=False):
        kind, terminals, *_ = spec
        drain, gate, source, body = (nets(one) for one in terminals.split())
        # the drain strip is the one beside the gate column, so swap keeps a quiet net off the gate strap
        if swap:
            drain, source = source, drain
        if self.x - self.last_tap > 16:
            self.tap(body)
        name = pcell(spec, share)[0]
        active = LIBRARY.shapes(name, ACTIV)
        right = max(corner[1][0] for corner in active)
        top = max(corner[1][1] for corner in active)
        strips = LIBRARY.shapes(name, METAL[1])
        gates = LIBRARY.shapes(name, POLY)
        cell = self.cell
        if flip:
            origin = self.x + GATE_COLUMN + 0.15
            column = origin - GATE_COLUMN
            cell.add(gdstk.Reference(LIBRARY.cells[name], (origin + right, 0), rotation=math.pi, x_reflection=True))

            def place(x):
                return origin + right - x
            self.x = snap(origin + right + GAP)
        else:
            origin = self.x
            column = origin + right + GATE_COLUMN
            cell.add(gdstk.Reference(LIBRARY.cells[name], (origin, 0)))

            def place(x):
                return origin + x
            self.x = snap(column + 0.15 + GAP)

        # source and drain strips alternate from the left of the PCell
        centres = sorted({(low[0] + high[0]) / 2 for low, high in strips})
        for index, centre in enumerate(centres):
            x = place(centre)
            box(cell, METAL[1], x - 0.105, 0.005, x + 0.105, 0.445)
            via(cell, 1, x, 0.15)
            pad(cell, METAL[2], x, 0.15, 0.20, 0.29)
            self.pin(source if index % 2 == 0 else drain, x, 0.15)

        # gate fingers joined by a poly bar under the active
        edges = [place(low[0]) for low, high in gates] + [place(high[0]) for low, high in gates]
        box(cell, POLY, min(edges + [column - 0.15]), -0.40, max(edges + [column + 0.15]), -0.09)
        pad(cell, CONT, column, -0.245, 0.16, 0.16)
        pad(cell, METAL[1], column, -0.245, 0.31, 0.31)
        via(cell, 1, column, -0.245)
        pad(cell, METAL[2], column, -0.245, 0.20, 0.29)
        self.pin(gate, column, -0.245)

        self.height = max(self.height, top)
        self.bodies.append((kind, body, min(place(0), place(right)), max(place(0), place(right)), top))

    def tap(self, net):
        x = self.x + 0.35
        box(self.cell, ACTIV, x, 0, x + TAP, TAP)
        centre = x + TAP / 2
        pad(self.cell, CONT, centre, TAP / 2, 0.16, 0.16)
        pad(self.cell, METAL[1], centre, TAP / 2, 0.31, 0.31)
        via(self.cell, 1, centre, TAP / 2)
        pad(self.cell, METAL[2], centre, TAP / 2, 0.20, 0.29)
        if self.kind == "n":
            box(self.cell, PSD, x - 0.065, -0.065, x + TAP + 0.065, TAP + 0.065)
        self.pin(net, centre, TAP / 2)
        self.last_tap = x
        self.bodies.append(("tap", net, x, x + TAP, TAP))
        self.height = max(self.height, TAP)
        self.x = snap(x + TAP + 0.35 + GAP)

    def cap(self, spec, nets, flip=False):
        _, terminals, w, l = spec
        top_net, bottom_net = (nets(one) for one in terminals.split())
        name = pcell(spec)[0]
        x = self.x + 0.6
        # caps are top-aligned, with their pins and the row's band above them
        base = self.cap_top - l
        self.cell.add(gdstk.Reference(LIBRARY.cells[name], (x, base)))
        (left, low), (right, high) = LIBRARY.shapes(name, METAL[6])[0]
        if right - left < 1.64:
            centre = x + (left + right) / 2
        else:
            centre = x + (left + 0.82 if flip else right - 0.82)

        def up(y):
            return base + l - y

        # top plate: a TopMetal1 tab up to a Metal5 island above the plate
        if right - left >= 1.64:
            box(self.cell, METAL[6], centre - 0.82, up(-1.84), centre + 0.82, base + high - 0.3)
        else:
            box(self.cell, METAL[6], min(x + left, centre - 0.82), up(-1.84), max(x + right, centre + 0.82), base + low)
        box(self.cell, METAL[5], centre - 0.31, up(-0.90), centre + 0.31, up(-1.52))
        via(self.cell, 5, centre, up(-1.21))
        stack(self.cell, centre, up(-1.21), 2, 5)
        pad(self.cell, METAL[2], centre, up(-1.21), 0.20, 0.29)
        self.pin(top_net, centre, up(-1.21))

        # bottom plate through its Metal5 margin
        corner = x + w + 0.3 if flip else x - 0.3
        stack(self.cell, corner, up(-0.3), 2, 5)
        pad(self.cell, METAL[2], corner, up(-0.3), 0.20, 0.29)
        self.pin(bottom_net, corner, up(-0.3))
        self.caps.append((x - 0.6, x + w + 0.6))
        self.height = max(self.height, self.cap_top)
        self.x = snap(x + w + 0.6 + CAP_GAP)

    def group(self, centre, draw):
        """Draw a symmetric group and move it so that it is centred on x = centre."""
        start, polygons, references = self.x, len(self.cell.polygons), len(self.cell.references)
        pins, bodies, caps = len(self.pins), len(self.bodies), len(self.caps)
        draw()
        shift = snap(centre - (start + self.x - (CAP_GAP if self.kind == "cap" else GAP)) / 2)
        if shift < 0:
            sys.exit(f"ra_core: a group in row {ROWS.index(self)} is {-shift:.2f} um too wide to centre on {centre}")
        for polygon in self.cell.polygons[polygons:]:
            polygon.translate(shift, 0)
        for reference in self.cell.references[references:]:
            reference.origin = (reference.origin[0] + shift, reference.origin[1])
        self.pins[pins:] = [(net, snap(x + shift), y) for net, x, y in self.pins[pins:]]
        self.bodies[bodies:] = [(kind, body, left + shift, right + shift, top) for kind, body, left, right, top in self.bodies[bodies:]]
        self.caps[caps:] = [(left + shift, right + shift) for left, right in self.caps[caps:]]
        self.x = snap(self.x + shift)

    def wells(self):
        if self.kind != "p":
            return
        runs = []
        for kind, body, left, right, top in self.bodies:
            if runs and runs[-1][0] == body:
                runs[-1][2], runs[-1][3] = right, max(runs[-1][3], top)
            else:
                runs.append([body, left, right, top])
        for body, left, right, top in runs:
            box(self.cell, NWELL, left - 0.31, -0.31, right + 0.31, top + 0.31)
        group = []
        for kind, body, left, right, top in self.bodies + [("tap", "", 0, 0, 0)]:
            if kind == "pmos":
                group.append((left, right, top))
                continue
            if group:
                box(self.cell, PSD, group[0][0] - 0.18, -0.30, group[-1][1] + 0.18, max(one[2] for one in group) + 0.30)
            group = []


ROWS = []


def scope(prefix, ports):
    return lambda net: ports.get(net, f"{prefix}.{net}")


# SUB-BLOCKS
CENTRE = 16.5   # mirror line of the latch, the switches, the boost caps and the replica timer

# nets that must see the same wiring as their partner
MIRRORED = [("outp", "outm"), ("latch.dm", "latch.dp"), ("inp", "inm"), ("sample.gate_p", "sample.gate_m"),
            ("outp_a", "outm_a"), ("outp_b", "outm_b"), ("sample.boostp.bt", "sample.boostm.bt"),
            ("sample.boostp.bb", "sample.boostm.bb"), ("sample.boostp.gx", "sample.boostm.gx"),
            ("sample.boostp.nd", "sample.boostm.nd"), ("timer.fp", "timer.fm"), ("timer.sp", "timer.sm"),
            ("timer.split", "timer.twin")]

# risers of the matched nets, mirrored about the centre line
PAIRED_RISERS = {"timer.rtail": 0, "timer.fp": -0.75, "timer.fm": 0.75, "latch.tail": 0, "outp": -0.75, "outm": 0.75, "latch.dp": -1.5, "latch.dm": 1.5,
                 "sample.gate_p": -1.5, "sample.gate_m": 1.5, "outp_b": -2.25, "outm_b": 2.25, "outp_a": -3.0, "outm_a": 3.0}


def draw_sample(switch_row, boost_row, logic_n, logic_p, caps):
    nets = scope("sample", {"inp": "outp", "inm": "outm", "clk": "clk_ra", "amp": "amp", "done": "done", "stop": "stop",
                            "stop_b": "stop_b", "closed": "closed", "outp_a": "outp_a", "outm_a": "outm_a",
                            "outp_b": "outp_b", "outm_b": "outm_b", "vdd": "vdd", "vss": "vss"})
    sides = {"p": scope("sample.boostp", {"se": "sample.pass", "seb": "sample.pass_b", "in": "outp", "gate": "sample.gate_p",
                                         "vdd": "vdd", "vss": "vss"}),
             "m": scope("sample.boostm", {"se": "sample.pass", "seb": "sample.pass_b", "in": "outm", "gate": "sample.gate_m",
                                         "vdd": "vdd", "vss": "vss"})}

    # switches in the middle, each boost mirrored on its own side
    def switches():
        switch_row.tap("vss")
        for name in ("M2", "M10", "M7", "M8", "M3"):
            switch_row.mos(BOOST[name], sides["p"])
        switch_row.tap("vss")
        switch_row.mos(SAMPLE["Mpan"], nets)
        switch_row.mos(SAMPLE["Mpbn"], nets)
        switch_row.mos(SAMPLE["Mmbn"], nets, flip=True)
        switch_row.mos(SAMPLE["Mman"], nets, flip=True)
        switch_row.tap("vss")
        for name in ("M3", "M8", "M7", "M10", "M2"):
            switch_row.mos(BOOST[name], sides["m"], flip=True)
        switch_row.tap("vss")
    switch_row.group(CENTRE, switches)
    switch_row.mirror = [("outp", "outm"), ("sample.gate_p", "sample.gate_m"), ("outp_a", "outm_a"), ("outp_b", "outm_b"),
                         ("sample.boostp.bb", "sample.boostm.bb"), ("sample.boostp.nd", "sample.boostm.nd"),
                         ("sample.boostp.gx", "sample.boostm.gx")]

    # boost wells on the bootstrapped node, 1.8 um from the supply well
    def boosts():
        boost_row.tap("sample.boostp.bt")
        boost_row.mos(BOOST["M1"], sides["p"])
        boost_row.mos(BOOST["M5"], sides["p"])
        boost_row.skip(2.5)
        boost_row.tap("vdd")
        boost_row.mos(BOOST["M6"], sides["p"])
        # each equalizer in two halves, the right-hand ones with drain and source exchanged to mirror the left
        for name in ("Mcpa", "Mcpb"):
            boost_row.mos(SAMPLE[name], nets)
        boost_row.mos(SAMPLE["Meqb"], nets, share=2)
        boost_row.mos(SAMPLE["Meqa"], nets, share=2)
        boost_row.mos(SAMPLE["Meqa"], nets, flip=True, share=2, swap=True)
        boost_row.mos(SAMPLE["Meqb"], nets, flip=True, share=2, swap=True)
        for name in ("Mcmb", "Mcma"):
            boost_row.mos(SAMPLE[name], nets, flip=True)
        boost_row.mos(BOOST["M6"], sides["m"], flip=True)
        boost_row.tap("vdd")
        boost_row.skip(2.5)
        boost_row.mos(BOOST["M5"], sides["m"], flip=True)
        boost_row.mos(BOOST["M1"], sides["m"], flip=True)
        boost_row.tap("sample.boostm.bt")
    boost_row.group(CENTRE, boosts)
    boost_row.mirror = [("outp_a", "outm_a"), ("outp_b", "outm_b"), ("sample.gate_p", "sample.gate_m"),
                        ("sample.boostp.bt", "sample.boostm.bt"), ("sample.boostp.gx", "sample.boostm.gx")]

    # stop gate, settling delay, open latch, switch driver and equalizer control
    logic_n.tap("vss")
    for name in ("Msn1", "Msn2", "Msn3", "Mhn", "Md1n", "Md2n", "Md3n", "Md4n", "Man", "Mtn1", "Mtn2", "Mtn3", "Mqn1", "Mqn2",
                 "Mbn1", "Mbn2", "Mpn1", "Mpn2", "Mbbn", "Mln", "Mcn", "Mrn1", "Mrn2"):
        logic_n.mos(SAMPLE[name], nets)
    logic_n.tap("vss")
    logic_p.tap("vdd")
    for name in ("Msp1", "Msp2", "Msp3", "Mhp", "Md1p", "Md2p", "Md3p", "Md4p", "Map", "Mtp1", "Mtp2", "Mtp3", "Mqp1", "Mqp2",
                 "Mbp1", "Mbp2", "Mpp1", "Mpp2", "Mbbp", "Mlp", "Mcp", "Mrp1", "Mrp2"):
        logic_p.mos(SAMPLE[name], nets)
    logic_p.tap("vdd")

    # precharge latch beside the precharge devices, clear of the boost well
    boost_row.skip(2.5)
    switch_row.tap("vss")
    for name in ("Mgn1", "Mgn2", "Mkn1", "Mkn2", "Mhn1", "Mhn2"):
        switch_row.mos(SAMPLE[name], nets)
    switch_row.tap("vss")
    boost_row.tap("vdd")
    for name in ("Mgp1", "Mgp2", "Mkp1", "Mkp2", "Mhp1", "Mhp2"):
        boost_row.mos(SAMPLE[name], nets)
    boost_row.tap("vdd")

    def boost_caps():
        caps.cap(BOOST["Cb"], sides["p"], flip=True)
        caps.cap(BOOST["Cb"], sides["m"])
    caps.group(CENTRE, boost_caps)
    caps.order = [("sample.boostp.bb", "sample.boostm.bb"), ("sample.boostp.bt", "sample.boostm.bt")]


def draw_decision(row_n, row_p):
    nets = scope("decision", {"outp": "outp", "outm": "outm", "closed": "closed", "dec": "dec", "valid": "valid",
                              "vdd": "vdd", "vss": "vss"})

    # A compact pair of rows of its own, crossed by the latch outputs' risers. The input devices are mirrored on
    # the centre line with their gates outside, so both outputs drop onto one line below the pins, and each has its
    # source beside the gate column, which keeps qp and qm off each other's straps.
    def inputs_n():
        row_n.mos(DECISION["Man2"], nets, swap=True)
        row_n.mos(DECISION["Man1"], nets, flip=True, swap=True)
        row_n.mos(DECISION["Mbn1"], nets, swap=True)
        row_n.mos(DECISION["Mbn2"], nets, flip=True, swap=True)
    row_n.tap("vss")
    row_n.group(CENTRE, inputs_n)
    for name in ("Mnn1", "Mnn2", "Mvn1", "Mvn2", "Mdn1", "Mdn2"):
        row_n.mos(DECISION[name], nets)
    row_n.tap("vss")
    row_n.under = [("outp", "outm")]
    row_n.order = ["decision.qp", "", "decision.qm", ""]

    def inputs_p():
        row_p.mos(DECISION["Map2"], nets, swap=True)
        row_p.mos(DECISION["Map1"], nets, flip=True, swap=True)
        row_p.mos(DECISION["Mbp1"], nets, swap=True)
        row_p.mos(DECISION["Mbp2"], nets, flip=True, swap=True)
    row_p.tap("vdd")
    row_p.group(CENTRE, inputs_p)
    for name in ("Mnp1", "Mnp2", "Mvp1", "Mvp2", "Mdp1", "Mdp2"):
        row_p.mos(DECISION[name], nets)
    row_p.tap("vdd")
    row_p.under = [("outp", "outm")]
    row_p.order = ["decision.qp", "", "decision.qm", ""]


def draw_bias(row_n, long_row, row_p, caps):
    nets = scope("bias", {"bias": "bias", "vdd": "vdd", "vss": "vss"})
    row_n.tap("vss")
    for name in ("Mdiode", "Mdetn", "Minvn"):
        row_n.mos(BIAS[name], nets)
    row_n.tap("vss")
    long_row.tap("vdd")
    for name in ("Mref", "Mdetp"):
        long_row.mos(BIAS[name], nets)
    long_row.tap("vdd")
    row_p.tap("vdd")
    for name in ("Minvp", "Mpush"):
        row_p.mos(BIAS[name], nets)
    row_p.tap("vdd")
    caps.cap(BIAS["Cdet"], nets)


def draw_latch(tail_row, pair_row, load_row, caps):
    nets = scope("latch", {"inp": "inp", "inm": "inm", "clk": "clk_ra", "stop": "stop", "stop_b": "stop_b", "outp": "outp",
                           "outm": "outm", "bias": "bias", "vdd": "vdd", "vss": "vss"})

    def tail():
        tail_row.tap("vss")
        for name in ("Mtail", "Mstop", "Mclk"):
            tail_row.mos(LATCH[name], nets)
        tail_row.tap("vss")
    tail_row.group(CENTRE, tail)

    # input pair as A B B A in halves between dummies, with the cross-coupled pair mirrored at the centre
    def pair():
        pair_row.tap("vss")
        pair_row.mos(LATCH_DUMMY, nets)
        pair_row.mos(LATCH["Minp"], nets, share=2)
        pair_row.mos(LATCH["Minm"], nets, share=2)
        pair_row.mos(LATCH["Mnp"], nets)
        pair_row.mos(LATCH["Mnm"], nets, flip=True)
        pair_row.mos(LATCH["Minm"], nets, flip=True, share=2)
        pair_row.mos(LATCH["Minp"], nets, flip=True, share=2)
        pair_row.mos(LATCH_DUMMY, nets, flip=True)
        pair_row.tap("vss")
    pair_row.group(CENTRE, pair)
    pair_row.mirror = [("outp", "outm"), ("latch.dm", "latch.dp"), ("inp", "inm")]

    # loads and resets mirrored about the equalizer, the header in halves
    def load():
        load_row.tap("vdd")
        for name in ("Mrdp", "Mrop", "Mpp"):
            load_row.mos(LATCH[name], nets)
        load_row.mos(LATCH["Mhead"], nets, share=2)
        load_row.mos(LATCH["Mreq"], nets)
        load_row.mos(LATCH["Mhead"], nets, flip=True, share=2)
        for name in ("Mpm", "Mrom", "Mrdm"):
            load_row.mos(LATCH[name], nets, flip=True)
        load_row.tap("vdd")
    load_row.group(CENTRE, load)
    load_row.mirror = [("outp", "outm"), ("latch.dp", "latch.dm")]

    caps.cap(LATCH["Cbias"], nets)


def draw_timer(tail_row, row_n, row_p, load_caps, trim_caps, segment_row, decode_n, decode_p):
    nets = scope("timer", {"inp": "inp", "inm": "inm", "clk": "clk_ra", "amp": "amp", "bias": "bias", "trim0": "trim0",
                           "trim1": "trim1", "trim2": "trim2", "done": "done", "vdd": "vdd", "vss": "vss"})

    def tail():
        tail_row.tap("vss")
        for name in ("Mtail", "Mamp", "Mclk"):
            tail_row.mos(TIMER[name], nets)
        tail_row.tap("vss")
    tail_row.group(CENTRE, tail)

    # Replica pair mirrored on the latch's centre line, each input with one inner and one outer gate, the detector
    # and its twin at the ends. The buffer sits outside the group on the left, where split leaves the detector.
    row_n.tap("vss")
    row_n.mos(TIMER["Mb2n"], nets)
    row_n.mos(TIMER["Mb1n"], nets)

    def pair():
        row_n.tap("vss")
        for name in ("Mdetn", "Mnp", "Mimp", "Mimm"):
            row_n.mos(TIMER[name], nets)
        for name in ("Mipp", "Mipm", "Mnm", "Mtwinn"):
            row_n.mos(TIMER[name], nets, flip=True)
        row_n.tap("vss")
    row_n.group(CENTRE, pair)
    row_n.mirror = [("inp", "inm"), ("timer.sp", "timer.sm"), ("", ""), ("timer.fp", "timer.fm")]

    # loads and resets mirrored about the equalizer, which is drawn in halves like the header
    row_p.tap("vdd")
    row_p.mos(TIMER["Mb2p"], nets)
    row_p.mos(TIMER["Mb1p"], nets)

    def load():
        row_p.tap("vdd")
        for name in ("Mdetp", "Mrdp", "Mrop", "Mpp"):
            row_p.mos(TIMER[name], nets)
        row_p.mos(TIMER["Mhead"], nets, share=2)
        row_p.mos(TIMER["Mreq"], nets, share=2)
        row_p.mos(TIMER["Mreq"], nets, flip=True, share=2, swap=True)
        row_p.mos(TIMER["Mhead"], nets, flip=True, share=2)
        for name in ("Mpm", "Mrom", "Mrdm", "Mtwinp"):
            row_p.mos(TIMER[name], nets, flip=True)
        row_p.tap("vdd")
    row_p.group(CENTRE, load)
    row_p.mirror = [("timer.fp", "timer.fm"), ("timer.sp", "timer.sm")]

    # Load caps with their top plates inside, the imbalance beside the minus load. The plus output runs a line of
    # the same length the other way, so both outputs carry the same wire.
    def loads():
        load_caps.cap(TIMER["Clp"], nets)
        load_caps.cap(TIMER["Clm"], nets, flip=True)
    load_caps.group(CENTRE, loads)
    load_caps.cap(TIMER["Cfix"], nets, flip=True)
    load_caps.order = [("timer.fp", "timer.fm")]
    load_caps.mirror = [("timer.fp", "timer.fm")]

    # Trim segments in one row, fm on the lowest line. The plus output takes a line of the same extent on the top
    # level, two spare lines clear of the segment nodes. The row is placed so that the two output risers pass between
    # the third and fourth segment, clear of their via stacks.
    pitch = TIMER["Ct1"][2] + 1.2 + CAP_GAP
    trim_caps.skip(CENTRE - 2.3 - 2 * pitch - 0.6)
    for index in range(1, 8):
        trim_caps.cap(TIMER[f"Ct{index}"], nets)
    trim_caps.order = ["timer.fm", "", tuple(f"timer.s{index}" for index in range(1, 8)), "", "timer.fp"]
    trim_caps.shadow = {"timer.fp": "timer.fm"}

    segment_row.tap("vdd")
    for index in range(1, 8):
        segment_row.mos(TIMER[f"Me{index}"], nets)
    segment_row.tap("vdd")

    decode_n.tap("vss")
    for name in ("Md1n1", "Md1n2", "Md1n3", "Md2n1", "Md2n2", "Md3n1", "Md3n2", "Md3n3", "Md4n", "Md5n1", "Md5n2", "Md5n3",
                 "Md6n1", "Md6n2", "Md7n1", "Md7n2", "Md7n3"):
        decode_n.mos(TIMER[name], nets)
    decode_n.tap("vss")
    decode_p.tap("vdd")
    for name in ("Md1p1", "Md1p2", "Md1p3", "Md2p1", "Md2p2", "Md3p1", "Md3p2", "Md3p3", "Md4p", "Md5p1", "Md5p2", "Md5p3",
                 "Md6p1", "Md6p2", "Md7p1", "Md7p2", "Md7p3"):
        decode_p.mos(TIMER[name], nets)
    decode_p.tap("vdd")


# WIRING
PIN_MIDDLE = -0.05   # halfway between the gate and the source-drain pins
MIRROR_GAP = 0.50    # from PIN_MIDDLE to the first line on either side, clear of both rows of pads


def mirrored(x):
    return snap(2 * CENTRE - x)


def wire(top):
    members = {}
    for index, row in enumerate(ROWS):
        for net, x, y in row.pins:
            members.setdefault(net, {}).setdefault(index, []).append(x)

    # RISERS
    # fixed ones on the centre line first, then the other mirrored pairs, then the rest where they first appear
    risers = {net: CENTRE + offset for net, offset in PAIRED_RISERS.items() if len(members.get(net, {})) > 1}
    partner = {a: b for a, b in MIRRORED} | {b: a for a, b in MIRRORED}

    def rows_of(net):
        return list(members[net]) + list(members.get(partner.get(net), {}))
    taken = [(x, min(rows_of(net)), max(rows_of(net)), 1.0) for net, x in risers.items()]
    stacks = [(x, index) for index, row in enumerate(ROWS) if row.kind == "cap" for _, x, _ in row.pins]
    plates = [(left, right, index) for index, row in enumerate(ROWS) for left, right in row.caps]

    def free(x, low, high):
        # a riser that reaches a cap row from below passes its plates and its via stacks
        return (not any(abs(x - other) < space and low <= top_row and high >= bottom_row for other, bottom_row, top_row, space in taken)
                and not any(abs(x - other) < RISER and low < row <= high for other, row in stacks)
                and not any(left - 0.3 < x < right + 0.3 and low < row <= high for left, right, row in plates))

    def place(net, x, low, high, space=RISER):
        taken.append((x, low, high, space))
        risers[net] = x

    for a, b in MIRRORED:
        if a in risers or len(members.get(a, {})) < 2:
            continue
        low, high = min(min(members[a]), min(members[b])), max(max(members[a]), max(members[b]))
        x = min(members[a][min(members[a])])
        while not (free(x, low, high) and free(mirrored(x), low, high)) or mirrored(x) - x < 2.0:
            x = snap(x - RISER)
        # kept a pitch clear of other risers, as on the centre line
        place(a, x, low, high, 1.0)
        place(b, mirrored(x), low, high, 1.0)

    for net in sorted(members, key=lambda one: (-len(members[one]), one)):
        rows = sorted(members[net])
        if len(rows) < 2 or net in risers:
            continue
        low, high = rows[0], rows[-1]
        x = min(members[net][low])
        while not free(x, low, high):
            x = snap(x + RISER)
        place(net, x, low, high)
    reach = {net: (min(members[net]), max(members[net])) for net in risers}
    for a, b in MIRRORED:
        if a in reach and b in reach:
            reach[a] = reach[b] = (min(reach[a][0], reach[b][0]), max(reach[a][1], reach[b][1]))

    # LINES
    # Every line is (net, side, level, pins, left, right). In a mirror row each pair has one net above the pins and
    # its partner below at the same distance, and any other net with pins on both halves is split into a line on
    # each side with the same extent, so the two nets of a pair see the same straps, lines and risers.
    jumpers, rows_lines = [], []
    for index, row in enumerate(ROWS):
        found = dict(members_in(row))

        def extent(net, xs):
            points = xs + ([risers[net]] if net in risers else [])
            left, right = min(points) - 0.15, max(points) + 0.15
            if right - left < 0.75:
                left, right = (left + right) / 2 - 0.375, (left + right) / 2 + 0.375
            return [left, right]

        spans = {net: extent(net, xs) for net, xs in found.items()}
        entries = []   # [net, sides, pins by side, span, fixed level]
        mirror_row = row.mirror and row.kind != "cap"
        if mirror_row:
            for level, (a, b) in enumerate(row.mirror):
                both = [spans[net] for net in (a, b) if net in spans]
                if not both:
                    continue
                left = min([one[0] for one in both] + [mirrored(one[1]) for one in both])
                for net, side in ((a, "above"), (b, "under")):
                    if net in found:
                        entries.append([net, {side: found[net]}, [left, mirrored(left)], level])
            paired = {net for pair in row.mirror for net in pair}
            for net, xs in found.items():
                if net in paired:
                    continue
                left_pins, right_pins = [x for x in xs if x < CENTRE], [x for x in xs if x >= CENTRE]
                span = spans[net]
                if left_pins and right_pins:
                    if net not in risers:
                        span = [min(span[0], CENTRE - 0.375), max(span[1], CENTRE + 0.375)]
                        jumpers.append((net, index))
                    entries.append([net, {"above": left_pins, "under": right_pins}, span, None])
                else:
                    entries.append([net, {"above" if left_pins else "under": xs}, span, None])
        else:
            for level, names in enumerate(row.order):
                for net in names if isinstance(names, tuple) else (names,):
                    if net in found:
                        entries.append([net, {"above": found[net]}, spans[net], level])
                    elif row.shadow.get(net) in spans:
                        entries.append([net, {"above": []}, list(spans[row.shadow[net]]), level])
            for level, names in enumerate(row.under):
                for net in names if isinstance(names, tuple) else (names,):
                    if net in found:
                        entries.append([net, {"under": found[net]}, spans[net], level])
            placed = {entry[0] for entry in entries}
            entries += [[net, {"above": xs}, spans[net], None] for net, xs in found.items() if net not in placed]

            # In a cap row the two nets of a pair share one level, each on its own side of the centre line and over
            # the mirror image of its partner's extent.
            by_net = {entry[0]: entry for entry in entries}
            for a, b in row.mirror:
                span_a, span_b = by_net[a][2], by_net[b][2]
                left, right = min(span_a[0], mirrored(span_b[1])), max(span_a[1], mirrored(span_b[0]))
                span_a[:] = [left, right]
                span_b[:] = [mirrored(right), mirrored(left)]

        # a line that crosses one riser of a mirrored pair is drawn across the other as well
        passing = [(risers[a], risers[b]) for a, b in MIRRORED
                   if a in risers and b in risers and reach[a][0] <= index <= reach[a][1]]
        for entry in entries:
            if entry[0] in partner:
                continue
            span = entry[2]
            for one, other in passing:
                for x in (one, other):
                    mate = other if x == one else one
                    if span[0] <= x <= span[1] and not span[0] <= mate <= span[1]:
                        span[0], span[1] = min(span[0], mate - 0.15), max(span[1], mate + 0.15)

        # fixed levels first, then packing, lines of split nets on the same level on both sides
        fixed = [entry for entry in entries if entry[3] is not None]
        base = max([entry[3] + 1 for entry in fixed] + [0 if mirror_row else len(row.order)])
        matched = [entry[2] for entry in fixed if entry[0] in partner]
        reserve = (min(one[0] for one in matched) - 0.5, max(one[1] for one in matched) + 0.5) if matched and mirror_row else None
        ends = {"above": [], "under": []}
        for entry in fixed:
            for side in entry[1]:
                while len(ends[side]) <= entry[3]:
                    ends[side].append(-1e9)
                ends[side][entry[3]] = 1e9
        for side in ends:
            while len(ends[side]) < base:
                ends[side].append(1e9)
        rest = sorted((entry for entry in entries if entry[3] is None), key=lambda entry: (-len(entry[1]), entry[2][0]))
        for entry in rest:
            sides, (left, right) = list(entry[1]), entry[2]
            level = base
            if reserve and len(sides) == 1 and left < reserve[1] and right > reserve[0]:
                level = base + 1
            while not all(level >= len(ends[side]) or ends[side][level] + 0.3 <= left for side in sides):
                level += 1
            for side in sides:
                while len(ends[side]) <= level:
                    ends[side].append(-1e9)
                ends[side][level] = right
            entry[3] = level

        # line heights
        if row.kind == "cap":
            def height(side, level):
                return row.height + 2.2 + level * TRACK
        elif row.mirror:
            def height(side, level):
                return PIN_MIDDLE + (MIRROR_GAP + level * TRACK) * (1 if side == "above" else -1)
        else:
            above = len(ends["above"])
            first = row.height + 0.2 if not row.under else max(row.height + 0.2, 0.45 + (above - 1) * TRACK)

            def height(side, level):
                return first - level * TRACK if side == "above" else min(-0.55, first - above * TRACK) - level * TRACK
        lines = [(net, snap(height(side, level)), pins, left, right)
                 for net, sides, (left, right), level in entries for side, pins in sides.items()]
        rows_lines.append(lines)

    # band of each row
    offset, tracks = 0.0, {}
    for row, lines in zip(ROWS, rows_lines):
        ys = [y for _, y, *_ in lines] or [0.0]
        bottom = min(-1.4 if row.kind == "cap" else -0.9, min(ys) - 0.3)
        ceiling = max(row.height + 0.6, max(ys) + 0.6)
        offset -= bottom
        row.offset = snap(offset)
        row.lines = [(net, snap(row.offset + y), pins, left, right) for net, y, pins, left, right in lines]
        for net, y, pins, left, right in row.lines:
            tracks.setdefault(net, []).append((y, left, right, row))
        offset += ceiling

    for row in ROWS:
        row.wells()
        top.add(gdstk.Reference(row.cell, (0, row.offset)))
    for row in ROWS:
        for net, y, pins, left, right in row.lines:
            box(top, METAL[3], left, y - 0.1, right, y + 0.1)
            for name, x, pin_y in row.pins:
                if name != net or x not in pins:
                    continue
                low, high = sorted((row.offset + pin_y, y))
                low, high = low - 0.145, high + 0.145
                if high - low < 0.75:
                    low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
                box(top, METAL[2], x - 0.1, low, x + 0.1, high)
                via(top, 2, x, y)

    # risers, a mirrored pair drawn over the same height, and a split net joined on the centre line
    heights = {net: (min(y for y, *_ in runs), max(y for y, *_ in runs)) for net, runs in tracks.items()}
    for a, b in MIRRORED:
        if a in risers and b in risers:
            heights[a] = heights[b] = (min(heights[a][0], heights[b][0]), max(heights[a][1], heights[b][1]))
    for net, x in risers.items():
        low, high = heights[net]
        box(top, METAL[4], x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        for y, *_ in tracks[net]:
            via(top, 3, x, y)
    for net, index in jumpers:
        ys = [y for one, y, *_ in ROWS[index].lines if one == net]
        box(top, METAL[4], CENTRE - 0.1, min(ys) - 0.145, CENTRE + 0.1, max(ys) + 0.145)
        for y in ys:
            via(top, 3, CENTRE, y)
    return tracks, risers


def members_in(row):
    found = {}
    for net, x, y in row.pins:
        found.setdefault(net, []).append(x)
    return sorted(found.items())


PORTS = "inp inm clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd vss".split()


def label(top, tracks, risers):
    for net in PORTS:
        if net in risers:
            ys = [y for y, *_ in tracks[net]]
            top.add(gdstk.Label(net, (risers[net], snap((min(ys) + max(ys)) / 2)), layer=METAL[4][0], texttype=LABEL))
        else:
            y, left, right, _ = tracks[net][0]
            top.add(gdstk.Label(net, (snap((left + right) / 2), y), layer=METAL[3][0], texttype=LABEL))


def main(path):
    global LIBRARY
    tallest = max(spec[3] for spec in (TIMER["Clp"], TIMER["Cfix"], LATCH["Cbias"], BIAS["Cdet"]))
    rows = {name: Row(kind, top) for name, kind, top in (
        ("boost_caps", "cap", BOOST["Cb"][3]), ("sample_n", "n", 0), ("sample_p", "p", 0), ("switch", "n", 0), ("boost", "p", 0),
        ("decision_p", "p", 0), ("decision_n", "n", 0), ("tail", "n", 0), ("pair", "n", 0), ("load", "p", 0),
        ("replica_tail", "n", 0), ("replica_n", "n", 0), ("replica_p", "p", 0), ("caps", "cap", tallest),
        ("trim_caps", "cap", TIMER["Ct1"][3]), ("segment", "p", 0), ("timer_n", "n", 0), ("decode", "p", 0))}
    specs = [spec for table in (LATCH, BIAS, TIMER, SAMPLE, BOOST, DECISION) for spec in table.values()] + [LATCH_DUMMY]
    halves = [spec for spec in specs if spec[0] != "cmim" and spec[4] % 2 == 0] + [SAMPLE["Meqa"], SAMPLE["Meqb"], TIMER["Mhead"], TIMER["Mreq"]]
    LIBRARY = Library([pcell(spec) for spec in specs] + [pcell(spec, 2) for spec in halves])

    draw_sample(rows["switch"], rows["boost"], rows["sample_n"], rows["sample_p"], rows["boost_caps"])
    draw_timer(rows["replica_tail"], rows["replica_n"], rows["replica_p"], rows["caps"], rows["trim_caps"], rows["segment"],
               rows["timer_n"], rows["decode"])
    draw_latch(rows["tail"], rows["pair"], rows["load"], rows["caps"])
    draw_decision(rows["decision_n"], rows["decision_p"])
    draw_bias(rows["tail"], rows["segment"], rows["decode"], rows["caps"])

    top = gdstk.Cell("ra_core")
    label(top, *wire(top))
    library = gdstk.Library("ra_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    width, height = (top.bounding_box()[1][k] - top.bounding_box()[0][k] for k in (0, 1))
    print(f"ra_core: {width:.1f} x {height:.1f} um, {sum(len(row.pins) for row in ROWS)} terminals in {len(ROWS)} rows")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(BUILD / "ra_core.gds"))

"""Conversions of ra_core on the stage-1 array, loaded by both stage-2 DACs and their comparators."""

import os
import re
from pathlib import Path

from pemtrix import ngspice

LSB1 = 0.028125  # input-referred stage-1 step, V
LSB2 = 0.028125  # held residue step at the stage-2 DACs, V
TARGET = 32.0

# CONVERSION TIMING
# Every deck starts from zero with uic and ramps the supplies, the reference and the inputs over
# POWER_UP, as the converter's own benches do. The stage-1 array holds until START so that the
# bootstrap of its top-plate reset charges. amp rises after the ramp and stays high until 2 ns
# before START, so that the DAC top plates charge with the latch outputs; amp low through the ramp
# clears the switch latch of s2_sample, which may power up set.
POWER_UP = 10e-9
START = 20e-9
TRACK_END = 20e-9  # sample falls; sample_early falls 0.2 ns before
PERIOD = TRACK_END + 20e-9  # leaves 15 ns from clk_ra to amp falling, so that a slow amplification is measured
MOVE = TRACK_END + 0.3e-9  # stage-1 controls take their final pattern
AMP_RISE = TRACK_END + 2.3e-9
CLK_RISE = TRACK_END + 4.3e-9  # with the 2 ns of precharge of tt
HOLD_READ = TRACK_END + 17.5e-9
CLK_FALL = TRACK_END + 18e-9  # before amp, as the converter has it
AMP_FALL = TRACK_END + 18.5e-9
COMPARE_PERIOD = TRACK_END + 8.5e-9  # a comparator decision, with amp low throughout
COMPARE_READ = TRACK_END + 6.8e-9  # dec is read, 2.5 ns after clk_ra rises at tt
COMPARE_FALL = TRACK_END + 8.2e-9
EDGE = 100e-12
STEP = "100p"

# The array tracks for 20 ns, the converter's shortest acquisition. With 4 ns the bottom plates did not
# settle at ss_cold, and the top plates carried a fifth of the residue.

# Comparator decisions (clk_ra with amp low) precede each amplification, as stage 1's do in the
# converter. The one while the array tracks sets the DAC precharge of s2_sample, which then has about
# 22 ns to lift the DAC top plates. The one after MOVE leaves the latch as stage 1's last decision does,
# about 4 ns before the amplifying fire. A comparator conversion sets the precharge itself.
DECIDE_FIRST = 0.5e-9
DECIDE_LAST = TRACK_END + 0.4e-9
DECIDE_WIDTH = 0.6e-9

# STAGE-1 PATTERN
# Every decision of stage 1 moves one side of the array, so the top plates come to the amplification at
# a common mode that is the same for every code and lies below the one they sample at. The controls
# take the pattern of the stage-1 sum 34 (level +0.5 LSB1) after sampling and rest while tracking, and
# the input is the residue plus that level, so the latch sees the converter's common mode.
PATTERN = {"ctl_p6": 1, "ctl_p5": 1, "ctl_p4": 1, "ctl_p3": 1, "ctl_p2": 1, "ctl_m1": 1, "ctl_p0": 1}
LEVEL = 0.5 * LSB1
CONTROLS = [f"ctl_{side}{bit}" for side in "pm" for bit in range(7)]

# Time from amp rising to clk_ra rising, a little under the clk_ra settling delay of async_clock at
# each corner (2.53, 3.63 and 2.13 ns). The DAC top plates, already lifted by s2_sample's precharge,
# are equalized in it.
PRECHARGE = {"tt": 2.0e-9, "ss_cold": 2.9e-9, "ff_hot": 2.0e-9}


def corner():
    """Supply, reference and input common mode that signoff hands the bench."""
    names = {"vdd": "SIGNOFF_VDD", "vref": "SIGNOFF_VREF", "vicm": "SIGNOFF_VICM", "temp": "SIGNOFF_TEMP"}
    found = {}
    name = os.environ.get("SIGNOFF_CORNER")
    if name not in PRECHARGE:
        raise ngspice.SimulationError(f"SIGNOFF_CORNER is {name!r}, not one of {sorted(PRECHARGE)}")
    found["precharge"] = PRECHARGE[name]
    for key, variable in names.items():
        text = os.environ.get(variable)
        try:
            found[key] = float(text)
        except (TypeError, ValueError):
            raise ngspice.SimulationError(f"{variable} is {text!r}, not a number; run this bench through signoff") from None
    return found


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def starts(amplify):
    """Start of each conversion, and the end of the last. A comparator decision takes a shorter period."""
    times, t = [], START
    for high in amplify:
        times.append(t)
        t += PERIOD if high else COMPARE_PERIOD
    return times, t


def _sampling(times, end, fall, vdd):
    """High while tracking, from the start of each period to fall within it."""
    points = [(0.0, 0.0), (START - EDGE, 0.0), (START, vdd)]
    for t0, t1 in zip(times, times[1:] + [end]):
        points += [(t0 + fall, vdd), (t0 + fall + EDGE, 0.0), (t1 - EDGE, 0.0), (t1, vdd)]
    return _pwl(points)


def _clock(times, amplify, rise, vdd):
    """clk_ra: comparator decisions before each amplification, then the amplifying fire, or one decision."""
    points = [(0.0, 0.0)]
    for t0, high in zip(times, amplify):
        if high:
            for decide in (t0 + DECIDE_FIRST, t0 + DECIDE_LAST):
                points += [(decide, 0.0), (decide + EDGE, vdd), (decide + DECIDE_WIDTH, vdd),
                           (decide + DECIDE_WIDTH + EDGE, 0.0)]
        fall = CLK_FALL if high else COMPARE_FALL
        points += [(t0 + rise, 0.0), (t0 + rise + EDGE, vdd), (t0 + fall, vdd), (t0 + fall + EDGE, 0.0)]
    return _pwl(points)


def _amp(times, amplify, vdd):
    """amp as a pulse train, high through the end of each amplifier conversion's hold and low through a comparator's."""
    points = [(0.0, 0.0), (POWER_UP + 2e-9, 0.0), (POWER_UP + 2e-9 + EDGE, vdd), (START - 2e-9, vdd),
              (START - 2e-9 + EDGE, 0.0)]
    for t0, high in zip(times, amplify):
        if high:
            points += [(t0 + AMP_RISE, 0.0), (t0 + AMP_RISE + EDGE, vdd), (t0 + AMP_FALL, vdd),
                       (t0 + AMP_FALL + EDGE, 0.0)]
    return _pwl(points)


def _input(times, residues, vicm, sign):
    points = [(0.0, 0.0), (POWER_UP, vicm + sign * (residues[0] + LEVEL) / 2)]
    for t0, residue in zip(times, residues):
        level = vicm + sign * (residue + LEVEL) / 2
        points += [(t0 + 0.5e-9, points[-1][1]), (t0 + 0.5e-9 + EDGE, level)]
    return _pwl(points)


def _control(times, end, vdd):
    """A set stage-1 control: low while tracking, high from MOVE to the end of each conversion."""
    points = [(0.0, 0.0)]
    for t0, t1 in zip(times, times[1:] + [end]):
        points += [(t0 + MOVE, 0.0), (t0 + MOVE + EDGE, vdd), (t1 - EDGE, vdd), (t1, 0.0)]
    return _pwl(points)


def _trim(codes, bit, vdd, times=None):
    """Trim bit as a level a conversion, changed while the array tracks."""
    points = [(0.0, 0.0), (POWER_UP, vdd * ((codes[0] >> bit) & 1))]
    if times is None:
        times, _ = starts([True] * len(codes))
    for t0, code in zip(times, codes):
        points += [(t0 + 0.5e-9, points[-1][1]), (t0 + 0.5e-9 + EDGE, vdd * ((code >> bit) & 1))]
    return _pwl(points)


def inner_net(netlist, child, net):
    """Probe of a net inside a child of xcore: child.net in the schematic, child_net in the drawn core's flat extraction."""
    flat = f"{child}_{net}"
    if re.search(rf"\b{flat}\b", Path(netlist).read_text()):
        return f"xcore.{flat}"
    return f"xcore.{child}.{net}"


def deck(codes, residues, vdd, vref, vicm, temp=None, precharge=CLK_RISE - AMP_RISE, amplify=None, search=None):
    """A deck of one conversion a residue (input-referred, V), each at its own trim code.

    amplify gives each conversion's mode (amp high, or low for a comparator decision), all high by
    default. search is a list of deck lines that drive a node search, which is added to the residue.
    """
    clk_rise = AMP_RISE + precharge
    header, netlist = ngspice.signoff_files()
    count = len(residues)
    if isinstance(codes, int):
        codes = [codes] * count
    if len(codes) != count or not all(isinstance(c, int) and 0 <= c <= 7 for c in codes):
        raise ValueError(f"trim codes {codes!r} do not give one code from 0 to 7 a residue")
    amplify = [True] * count if amplify is None else [bool(a) for a in amplify]
    if len(amplify) != count:
        raise ValueError(f"{len(amplify)} modes for {count} residues")
    times, end = starts(amplify)
    passing = inner_net(netlist, "xsample", "pass")
    source_p, source_n = ("vp_src", "vn_src") if search is None else ("vp_sum", "vn_sum")
    lines = [
        "ra_core conversions on the stage-1 array",
        f".include {header}",
        f".include {netlist}",
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        "",
        "* SUPPLIES",
        f"vsup vdd 0 pwl(0 0 {POWER_UP:.6g} {vdd:g})",
        f"vref_src vref_in 0 pwl(0 0 {POWER_UP:.6g} {vref:g})",
        "rref vref_in vref 5",
        "cpad_vref vref 0 100f",
        "xdecap vref 0 vref_decap",
        "vlo lo 0 0",
        "",
        "* INPUT",
        f"vp vp_src 0 {_input(times, residues, vicm, +1)}",
        f"vn vn_src 0 {_input(times, residues, vicm, -1)}",
        f"rp {source_p} vinp 50",
        f"rn {source_n} vinn 50",
        "",
    ]
    if search is not None:
        lines += [
            "* SEARCH",
            "bsearch_p vp_sum vp_src v=v(search)/2",
            "bsearch_n vn_sum vn_src v=-v(search)/2",
            *search,
            "",
        ]
    lines += [
        "* CLOCKS",
        f"vsample sample 0 {_sampling(times, end, TRACK_END, vdd)}",
        f"vearly sample_early 0 {_sampling(times, end, TRACK_END - 0.2e-9, vdd)}",
        f"vamp amp 0 {_amp(times, amplify, vdd)}",
        f"vclk clk_go 0 {_clock(times, amplify, clk_rise, vdd)}",
        "* the last two gates of async_clock, so that clk_ra has the converter's edge",
        "xclk_nand clk_go vdd clk_ra_n vdd 0 clock_nand2",
        "xclk_drive clk_ra_n clk_ra vdd 0 clock_inv wn=1u wp=2u",
        "cw_clk_ra clk_ra 0 1f",
        "",
        "* STAGE-1 CONTROLS",
        *[f"v{name} {name} 0 {_control(times, end, vdd)}" for name in CONTROLS if PATTERN.get(name)],
        "",
        "* TRIM",
    ]
    for b in range(3):
        lines += [f"vtrim{b} trim_src{b} 0 {_trim(codes, b, vdd, times)}", f"rtrim{b} trim_src{b} trim{b} 1k"]
    lines += [
        "",
        "* STAGE 1, CORE AND STAGE 2",
        "xs1 vinp vinn vref topp topm sample sample_early "
        + " ".join(name if PATTERN.get(name) else "lo" for name in CONTROLS) + " vdd 0 s1_dac",
        "xcore topm topp clk_ra amp trim0 trim1 trim2 outp_a outm_a outp_b outm_b dec valid done vdd 0 ra_core",
        "xdac_a outp_a outm_a vref " + " ".join(["lo"] * 10) + " vdd 0 s2_dac",
        "xdac_b outp_b outm_b vref " + " ".join(["lo"] * 10) + " vdd 0 s2_dac",
        "xcomp_a outp_a outm_a lo comp_ap comp_am comp_av vdd 0 s2_comp",
        "xcomp_b outp_b outm_b lo comp_bp comp_bm comp_bv vdd 0 s2_comp",
        "xcomp_i outp_a outm_a outp_b outm_b lo comp_ip comp_im comp_iv vdd 0 s2_interp",
        *[f"cw_{net} {net} 0 4f" for net in ("outp_a", "outm_a", "outp_b", "outm_b")],
        "",
        "* MEASUREMENTS",
    ]
    half = vdd / 2
    for k, t0 in enumerate(times):
        fire = t0 + clk_rise
        lines += [
            f".meas tran top_p_{k} find v(topp) at={fire:.6g}",
            f".meas tran top_m_{k} find v(topm) at={fire:.6g}",
        ]
        if not amplify[k]:
            lines += [
                f".meas tran tvalid_{k} when v(valid)={half:g} rise=1 td={fire:.6g}",
                f".meas tran dec_{k} find v(dec) at={t0 + COMPARE_READ:.6g}",
            ]
            continue
        lines += [
            f".meas tran held_p_{k} find v(outp_a) at={t0 + HOLD_READ:.6g}",
            f".meas tran held_m_{k} find v(outm_a) at={t0 + HOLD_READ:.6g}",
            f".meas tran heldb_p_{k} find v(outp_b) at={t0 + HOLD_READ:.6g}",
            f".meas tran heldb_m_{k} find v(outm_b) at={t0 + HOLD_READ:.6g}",
            f".meas tran tdone_{k} when v(done)={half:g} rise=1 td={fire:.6g}",
            f".meas tran trip_p_{k} find v(xcore.outp) when v(done)={half:g} rise=1 td={fire:.6g}",
            f".meas tran trip_m_{k} find v(xcore.outm) when v(done)={half:g} rise=1 td={fire:.6g}",
            f".meas tran topen_{k} when v(xcore.closed)={half:g} fall=1 td={fire:.6g}",
            f".meas tran frozen_p_{k} find v(xcore.outp) when v({passing})={0.9 * vdd:g} fall=1 td={fire:.6g}",
            f".meas tran frozen_m_{k} find v(xcore.outm) when v({passing})={0.9 * vdd:g} fall=1 td={fire:.6g}",
            f".meas tran tvalid_{k} when v(valid)={half:g} rise=1 td={fire:.6g}",
            f".meas tran dec_{k} find v(dec) at={t0 + HOLD_READ:.6g}",
        ]
    lines += [
        "",
        ".save v(outp_a) v(outm_a) v(outp_b) v(outm_b) v(done) v(valid) v(dec) v(xcore.outp) v(xcore.outm) v(xcore.closed) "
        f"v({passing}) v(topp) v(topm)" + " v(search)" * (search is not None),
        f".tran {STEP} {end:.6g} 0 {STEP} uic",
        ".end",
        "",
    ]
    return "\n".join(lines)


def conversions(found, count, vdd, clk_rise=CLK_RISE, amplify=None):
    """Per-conversion figures from the printed values, with times from clk_ra rising.

    Differences are taken here and not in the deck, because ngspice allows only 99 par() calls a deck.
    top is the latch input inp - inm, that is topm - topp, as clk_ra rises.
    """
    names = ("held_p", "held_m", "heldb_p", "heldb_m", "tdone", "trip_p", "trip_m", "topen", "frozen_p", "frozen_m",
             "tvalid", "dec")
    amplify = [True] * count if amplify is None else list(amplify)
    if len(amplify) != count:
        raise ValueError(f"{len(amplify)} modes for {count} conversions")
    times, _ = starts(amplify)
    out = []
    for k, t0 in enumerate(times):
        fire = t0 + clk_rise
        top_p, top_m = ngspice.require(found, [f"top_p_{k}", f"top_m_{k}"], f"conversion {k}")
        if not amplify[k]:
            tvalid, dec = ngspice.require(found, [f"tvalid_{k}", f"dec_{k}"], f"conversion {k}")
            if not fire < tvalid < t0 + COMPARE_READ:
                raise ngspice.SimulationError(f"comparator decision {k}: valid late ({(tvalid - fire) * 1e9:.2f} ns)")
            out.append({"top": top_m - top_p, "dec": dec > vdd / 2, "t_valid": tvalid - fire})
            continue
        (held_p, held_m, heldb_p, heldb_m, tdone, trip_p, trip_m, topen, frozen_p, frozen_m, tvalid,
         dec) = ngspice.require(found, [f"{name}_{k}" for name in names], f"conversion {k}")
        held, heldb, trip, frozen = held_p - held_m, heldb_p - heldb_m, trip_p - trip_m, frozen_p - frozen_m
        if not fire < tdone < topen < tvalid < t0 + CLK_FALL:
            raise ngspice.SimulationError(
                f"conversion {k}: done, switch opening and valid out of order or late "
                f"({(tdone - fire) * 1e9:.2f}, {(topen - fire) * 1e9:.2f}, {(tvalid - fire) * 1e9:.2f} ns)")
        out.append({"held": held, "heldb": heldb, "trip": trip, "frozen": frozen, "dec": dec > vdd / 2,
                    "top": top_m - top_p, "t_done": tdone - fire, "t_open": topen - fire, "t_valid": tvalid - fire})
    return out


def run(codes, residues, name, vdd, vref, vicm, temp=None, precharge=CLK_RISE - AMP_RISE, amplify=None, search=None):
    folder = ngspice.run_folder()
    text = ngspice.run(deck(codes, residues, vdd, vref, vicm, temp, precharge, amplify, search), folder, name)
    if temp is not None:
        seen = [float(t) for t in re.findall(r"TEMP\s*=\s*([-+\d.eE]+)", text)]
        if not seen or any(abs(t - temp) > 1e-6 for t in seen):
            raise ngspice.SimulationError(f"{name}: ran at {seen} C, not {temp:g} C")
    return conversions(ngspice.values(text), len(residues), vdd, AMP_RISE + precharge, amplify)

"""Whole-converter transient runs: the deck, the run, and the codes that come out."""

import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes
from .ngspice import SimulationError, run, run_folder, signoff_files

STDCELLS = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The converter's own level is included from the tree, since a listed parent would hide the drawn core below it
ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "pemtrix_adc.sp"
SOURCE_OHMS = 50
# capacitance of a pad with its ESD on each bench pin, a lumped stand-in
PAD_FARADS = 100e-15
# The board's reference buffer. With 50 ohm into the on-chip decoupling ngspice stopped more often on vref
REFERENCE_OHMS = 5
POWER_UP = 10e-9
EDGE = 100e-12

# NUMERICS
# Trapezoidal integration with steps of at most 0.2 ns. On twelve decks of the last sign-off it took
# 16 to 22% fewer iterations than gear, gave the same codes within the 1 to 2 LSB by which gear's own
# tolerance moves them at ff_hot, and none of the decks stopped, where the long steps of the acquisition
# had stopped a third of them at the first trip of async_clock. Looser tolerances stopped more runs or
# moved codes (note on whole-circuit cost).
OPTIONS = "klu cshunt=1e-16 method=trap"
MAX_STEP = 0.2e-9

# Benches split their conversions into short runs, so that a repeat costs little
WORKERS = 8

# A run can still stop with "timestep too small" at the trip of a settling delay in async_clock. There
# the first Newton iterate of a long step turns NaN in PSP, and ngspice starts every shorter step from
# it, so any change to the numerics only moves the stop to another run (note on time-step failures on
# vref). A run that stops is repeated from the start with the next of these settings, and each bench
# prints the runs that needed a repeat and the stops it met. Backward Euler comes last, as it takes
# twice the points.
RETRY_OPTIONS = (
    "klu cshunt=1e-16 method=gear",
    "klu cshunt=1e-15 method=gear",
    "klu cshunt=1e-16 method=gear abstol=1e-10",
    "klu cshunt=1e-16 method=gear pivrel=1e-2",
    "klu cshunt=1e-16 method=gear maxord=1",
)
# SEQUENCER VIEWS
# The mixed view runs the sequencer's code arithmetic and output capture in Icarus with the SDF of the
# Liberty nearest the corner's process and supply (note on the gate-level sequencer).
TRANSISTOR, MIXED = "transistor", "mixed"
LIBERTY_OF_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
LOGIC = ROOT / "build" / "rtl" / "sequencer_logic_{liberty}.vvp"
# Any XSPICE element makes ngspice cut the truncation tolerance trtol to 1, which doubles the time
# points of a conversion; xtrtol gives the mixed view the transistor view's trtol, so both views step
# alike (notes on the gate-level sequencer and on whole-circuit cost)
TRUNCATION = 15
# A held residue read to better than 1% needs the default trtol of 7: at 15 the two views' held
# residues differed by 1.57% on one input at tt, against 0.22% at 7 (note on whole-circuit cost)
FINE_TRUNCATION = 7

PORTS = ("vinp vinn vref clk rst_n trim0 trim1 trim2 " + " ".join(f"dout{bit}" for bit in range(10))
         + " drdy vdd vddd vss")


@dataclasses.dataclass
class Corner:
    vdd: float
    vref: float
    vicm: float
    temp: float
    name: str
    process: str = "tt"
    seed: str = ""

    @classmethod
    def from_environment(cls):
        try:
            return cls(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VICM"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "?"),
                       os.environ["SIGNOFF_PROCESS"], os.environ.get("SIGNOFF_SEED", ""))
        except (KeyError, ValueError) as error:
            raise SimulationError(f"corner not given by signoff: {error}") from None


def top_level(view):
    """Deck lines of the converter's top level with the sequencer in the given view."""
    if view == TRANSISTOR:
        return [f'.include "{TOP}"']
    if view != MIXED:
        raise SimulationError(f"no sequencer view {view!r}")
    text = TOP.read_text()
    swapped = re.sub(r"(?m)^(\+.* vddd vss )sequencer$", r"\1sequencer_mixed", text)
    if swapped.count("sequencer_mixed") != 1:
        raise SimulationError(f"{TOP} has no single sequencer instance to swap")
    return ["* TOP LEVEL, MIXED SEQUENCER", swapped.strip()]


def logic_model(corner):
    """The d_cosim model of the mixed view's Icarus part, compiled with the corner's SDF."""
    liberty = LIBERTY_OF_PROCESS.get(corner.process)
    if liberty is None:
        raise SimulationError(f"no Liberty for process {corner.process!r}")
    path = Path(str(LOGIC).format(liberty=liberty))
    if not path.is_file():
        raise SimulationError(f"{path} is missing; run make rtl")
    # ngspice lowercases the model line, sim_args included, and d_cosim then finds no Verilog ports
    if str(path) != str(path).lower():
        raise SimulationError(f"{path} has capitals, which ngspice lowercases in sim_args; work in a folder without them")
    # delay is added to every output of d_cosim and is 1 ns unless set
    return f'.model sequencer_logic d_cosim simulation="ivlng" sim_args=["{path}"] delay=1e-12'


@dataclasses.dataclass
class Timing:
    period: float = 200e-9
    acquisition: float = 40e-9
    start: float = 20e-9
    reset: float = 5e-9

    def sampling(self, index):
        return self.start + index * self.period + self.acquisition

    def window(self, index):
        """From conversion index's sampling edge to the next one, when drdy falls again."""
        return self.sampling(index), self.sampling(index + 1)


@dataclasses.dataclass
class Result:
    vin: list
    codes: list
    strobes: list
    stage1: list
    sampling: list
    waves: dict
    run_seconds: float
    retries: int = 0

    def cycle_times(self):
        """Time from each sampling edge to its code's strobe, or None where the code never came."""
        return [None if strobe is None else strobe - edge for strobe, edge in zip(self.strobes, self.sampling)]


def is_slope(ramp):
    return isinstance(ramp, float) and not isinstance(ramp, bool)


def input_wave(vin, timing, ramp, ramp_from=0):
    """PWL points of the differential input: steps just after each sampling edge, or a straight ramp.

    ramp True runs the ramp from vin[0] at the first read sampling edge to vin[-1] at the last. A float
    is a slope in V/s, and the input then follows it through vin[0] at that edge over the whole run.
    """
    if is_slope(ramp):
        first = timing.sampling(ramp_from)
        end = timing.sampling(len(vin)) + timing.period
        return [(0.0, vin[0] - ramp * first), (end, vin[0] + ramp * (end - first))]
    if ramp:
        first, last = timing.sampling(ramp_from), timing.sampling(len(vin) - 1)
        return [(0.0, vin[0]), (first, vin[0]), (last, vin[-1]), (last + timing.period, vin[-1])]
    points = [(0.0, vin[0])]
    for index in range(1, len(vin)):
        edge = timing.sampling(index - 1) + 2e-9
        points += [(edge, vin[index - 1]), (edge + EDGE, vin[index])]
    return points


def pwl(points, scale=1.0, offset=0.0):
    return "pwl(" + " ".join(f"{time:.6e} {offset + scale * value:.6f}" for time, value in points) + ")"


def truncation(view, fine):
    """Options that set the truncation tolerance of a deck, over the signoff header's trtol of TRUNCATION."""
    tolerance = FINE_TRUNCATION if fine else TRUNCATION
    return (f" trtol={tolerance}" if fine else "") + (f" xtrtol={tolerance}" if view == MIXED else "")


def deck(corner, vin, trim, timing, ramp=False, startup=None, extra="", ramp_from=0, options=OPTIONS, probes=(),
         netlist=None, view=TRANSISTOR, whole_period=False, fine=False):
    """A deck of len(vin) conversions, from every supply ramped up from zero (startup seconds) with uic.

    The bootstrapped and floating nodes of the converter have no operating point, so no run starts from one.
    netlist replaces the cell netlist that signoff hands the bench, for a bench's own edited copy. The run
    ends shortly after the last conversion's drdy, or with whole_period after the clock edge that follows it.
    fine takes the finer truncation tolerance, for a bench that reads held voltages rather than codes.
    """
    header, signoff_netlist = signoff_files()
    netlist = netlist or signoff_netlist
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    count = len(vin)
    # the run ends just after the clock edge that starts the next acquisition, where an unfinished
    # conversion is ended and its drdy raised
    stop = timing.start + count * timing.period + 2e-9
    wave = input_wave(vin, timing, ramp, ramp_from)
    trim_bits = [(trim >> bit) & 1 for bit in range(3)]
    startup = startup or POWER_UP
    supply = f"pwl(0 0 {startup:.4e} {corner.vdd})"
    reference = f"pwl(0 0 {startup:.4e} {corner.vref})"
    # reset is released inside an acquisition, once the supplies are up
    rise = timing.start
    while rise < startup:
        rise += timing.period
    release = rise + timing.reset
    high, period = timing.acquisition, timing.period
    lines = [
        "pemtrix conversions",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *top_level(view),
        *([logic_model(corner)] if view == MIXED else []),
        f'.include "{STDCELLS.format(root=root)}"',
        "",
        "* SUPPLIES",
        f"vsup vdd 0 {supply}",
        f"vlogic vddd 0 {supply}",
        f"vref_src vref_board 0 {reference}",
        f"rref vref_board vref {REFERENCE_OHMS}",
        "",
        "* INPUT, CLOCK, RESET AND TRIM",
        f"vinp_src vinp_board 0 {pwl(wave, 0.5, corner.vicm)}",
        f"vinn_src vinn_board 0 {pwl(wave, -0.5, corner.vicm)}",
        f"rinp vinp_board vinp {SOURCE_OHMS}",
        f"rinn vinn_board vinn {SOURCE_OHMS}",
        f"vclk_src clk_board 0 pulse(0 {corner.vdd} {timing.start:.4e} {EDGE:.1e} {EDGE:.1e} {high - EDGE:.4e} {period:.4e})",
        f"rclk clk_board clk {SOURCE_OHMS}",
        f"vrst_src rst_board 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {corner.vdd})",
        f"rrst rst_board rst_n {SOURCE_OHMS}",
        *[f"vtrim{bit} trim{bit}_board 0 {corner.vdd * value}" for bit, value in enumerate(trim_bits)],
        *[f"rtrim{bit} trim{bit}_board trim{bit} {SOURCE_OHMS}" for bit in range(3)],
        "",
        "* PINS",
        *[f"cpad_{pin} {pin} 0 {PAD_FARADS:.3g}" for pin in ("vinp", "vinn", "vref", "clk", "rst_n", "trim0", "trim1", "trim2")],
        "",
        "* CONVERTER",
        f"xadc {PORTS.replace(' vss', ' 0')} pemtrix_adc",
        *[f"cload{bit} dout{bit} 0 10f" for bit in range(10)],
        "cload_drdy drdy 0 10f",
        extra,
        "",
        f".options {options}{truncation(view, fine)}",
        ".save v(drdy) " + " ".join(f"v(dout{bit})" for bit in range(10)) + " v(clk) i(vsup) i(vlogic) i(vref_src) "
        + STAGE1_NODES + "".join(f" v({probe})" for probe in probes),
        f".tran 0.2n {stop:.6e} 0 {MAX_STEP:.3g} uic",
        ".control",
        *finish(timing, count, corner.vdd, stop, whole_period),
        "wrdata waves.txt v(drdy) " + " ".join(f"v(dout{bit})" for bit in range(10))
        + " v(clk) i(vsup) i(vlogic) i(vref_src) " + STAGE1_NODES + "".join(f" v({probe})" for probe in probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# Dout is read this long after drdy, and a run without the whole period ends a little later
AFTER_DRDY = 1.5e-9


def finish(timing, count, vdd, stop, whole_period):
    """Control lines that run the transient, to its end or to just after the last conversion's drdy.

    The idle rest of the period holds a quarter of a conversion's time points. drdy of the conversion
    before falls just after the last sampling edge, so the run waits for it to fall before it watches for
    the rise. A resume after the run has ended quits the control block, so each one is guarded.
    """
    if whole_period:
        return ["run"]
    lines = [f"stop when time > {timing.sampling(count - 1):.6e}", "run"]
    for condition in (f"v(drdy) < {0.1 * vdd:.4g}", f"v(drdy) > {0.9 * vdd:.4g}", "time > $&run_end"):
        lines += [
            f"if time[length(time) - 1] < {stop * 0.999:.6e}",
            f"  let run_end = time[length(time) - 1] + {AFTER_DRDY:.3e}",
            "  delete all",
            f"  stop when {condition}",
            "  resume",
            "end",
        ]
    return lines


STAGE1_NODES = " ".join(f"v(xadc.{name})" for name in codes.STAGE1_WEIGHTS)
WAVES = ["drdy", *[f"dout{bit}" for bit in range(10)], "clk", "i_vdd", "i_logic", "i_vref", *codes.STAGE1_WEIGHTS]


def run_seconds(log):
    found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise SimulationError("ngspice printed no CPU time")
    return float(found[-1])


def stopped_seconds(path):
    """Elapsed seconds that the log of a stopped run reports, or 0 where it reports none."""
    try:
        found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", Path(path).read_text())
    except OSError:
        return 0.0
    return float(found[-1]) if found else 0.0


def stopped_on_timestep(path):
    try:
        return "timestep too small" in Path(path).read_text().lower()
    except OSError:
        return False


def convert(corner, vin, trim, timing=None, folder=None, name="adc", ramp=False, startup=None, warmup=0, probes=(),
            netlist=None, view=TRANSISTOR, whole_period=False, fine=False):
    """Run len(vin) conversions and read their codes, after warmup conversions of the first input that are not read.

    Each node in probes is saved as well, and its waveform is in the result's waves under its name.
    """
    timing = timing or Timing()
    vin = list(vin)
    folder = Path(folder or run_folder()) / name
    folder.mkdir(parents=True, exist_ok=True)
    played = [vin[0]] * warmup + vin
    seconds = 0.0
    for retries, options in enumerate((OPTIONS, *RETRY_OPTIONS)):
        text, stop = deck(corner, played, trim, timing, ramp, startup, ramp_from=warmup, options=options, probes=probes,
                          netlist=netlist, view=view, whole_period=whole_period, fine=fine)
        try:
            log = run(text, folder, "conversions", minutes=60)
        except SimulationError:
            seconds += stopped_seconds(folder / "conversions.log")
            if not stopped_on_timestep(folder / "conversions.log") or retries == len(RETRY_OPTIONS):
                raise
            (folder / f"conversions_stopped{retries}.log").write_text((folder / "conversions.log").read_text())
            continue
        seconds += run_seconds(log)
        break
    table = codes.read_table(folder / "waves.txt", WAVES + list(probes))
    ended = table["time"][-1]
    if ended < stop * 0.999:
        ready = codes.edges(table["time"], table["drdy"], corner.vdd / 2)
        last = timing.sampling(warmup + len(vin) - 1)
        if whole_period or not np.any((ready > last) & (ready < ended - AFTER_DRDY * 0.9)):
            raise SimulationError(f"{name}: the run ended at {ended:.3e} s, before {stop:.3e} s and not after a drdy")
    indices = range(warmup, len(played))
    found, strobes = codes.read_codes(table, corner.vdd, [timing.window(index) for index in indices])
    edges = [timing.sampling(index) for index in indices]
    if is_slope(ramp):
        sampled = [vin[0] + ramp * (edge - edges[0]) for edge in edges]
    elif ramp:
        sampled = [float(np.interp(edge, [edges[0], edges[-1]], [vin[0], vin[-1]])) for edge in edges]
    else:
        sampled = vin
    stage1 = codes.read_stage1(table, corner.vdd, strobes)
    return Result(sampled, found, strobes, stage1, edges, table, seconds, retries)


def convert_parts(corner, parts, trim, timing=None, folder=None, name="adc", ramp=False, probes=(), netlist=None,
                  view=TRANSISTOR, whole_period=False, fine=False):
    """Several independent runs, one ngspice process each, at most WORKERS at a time."""
    with ThreadPoolExecutor(min(len(parts), WORKERS)) as pool:
        futures = [pool.submit(convert, corner, part, trim, timing, folder, f"{name}{index}", ramp, probes=probes,
                               netlist=netlist, view=view, whole_period=whole_period, fine=fine)
                   for index, part in enumerate(parts)]
        return [future.result() for future in futures]

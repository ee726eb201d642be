"""Held residue inside whole conversions at tt against ra_core's own bench at the same residue and trim code, and the
same conversions with the mixed view of the sequencer; at a mismatch sample of another corner, the views alone."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codes, ra_bench, views
from .adc import MIXED, TRANSISTOR, Corner, Timing, convert_parts
from .ngspice import SimulationError, report, run_bench, run_folder, signoff_files

# Inputs in LSB1 that leave about +0.3 and -0.3 LSB1 after stage 1, so that the held residue is
# near a third of its span and a gain error shows in it
INPUTS_LSB1 = (3.8, -6.8)
# Four more inputs for the comparison with the block bench alone, leaving about +0.45, +0.15, -0.15 and
# -0.45 LSB1 (the residue is the input's fraction of an LSB1 less a half), so that six residues cover the span
SPAN_LSB1 = (7.95, -2.35, 1.35, -8.95)
TRIM = 4
PROBES = ("xadc.outp_a", "xadc.outm_a", "xadc.xcore.closed", "xadc.done", *views.LATCH_PROBES)

# HOLD INSTANT
# The same inputs are converted again on a copy of the netlist in which done reaches s2_sample and
# the sequencer 50 ps later, so that stop and the switch opening move and the held residue shows how
# the gain depends on the hold instant. The delay is an ideal, buffered and matched line that exists
# only in that copy. The timer keeps about the load it has in the converter: 16 fF is the charge that
# done draws from it at tt (s2_sample and the sequencer's gate with amp high, 4 fF of wire).
DELAY = 50e-12
TIMER_LOAD = 16e-15
LINE_OHMS = 50


def delayed_netlist(text, delay):
    """A copy of the cell netlist with the timer's done joined to the rest of ra_core through a delay.

    signoff repeats a cell's definition under each level that uses it, so every copy of ra_core is edited.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+ra_core\s", line)]
    if not starts:
        raise codes.MeasurementError("the netlist has no definition of ra_core")
    for start in reversed(starts):
        end = next((index for index in range(start + 1, len(lines))
                    if re.match(r"(?i)\s*\.(ends|subckt)\b", lines[index])), None)
        if end is None or not re.match(r"(?i)\s*\.ends\b", lines[end]):
            raise codes.MeasurementError("ra_core has no .ends")
        lines[start + 1:end] = _delay_done(lines[start].split()[2:], lines[start + 1:end], delay)
    return "\n".join(lines) + "\n"


def _delay_done(ports, body, delay):
    if "done" not in ports or "vss" not in ports:
        raise codes.MeasurementError("ra_core has no done or vss port")
    if any("done_timer" in line.split() for line in body):
        raise codes.MeasurementError("ra_core already has a node done_timer")
    body = list(body)
    timers = [index for index, line in enumerate(body) if line.split() and line.split()[-1].lower() == "ra_timer"]
    if timers:
        if len(timers) != 1:
            raise codes.MeasurementError(f"ra_core has {len(timers)} instances of ra_timer, not one")
        fields = body[timers[0]].split()
        if fields[1:-1].count("done") != 1:
            raise codes.MeasurementError("the timer in ra_core does not drive done")
        body[timers[0]] = " ".join("done_timer" if field == "done" else field for field in fields)
    else:
        # the drawn core's flat extraction: the timer's output stage is the devices gated by a net of the timer
        drivers = [index for index, line in enumerate(body) if _drives_done(line.split())]
        if len(drivers) < 2:
            raise codes.MeasurementError("no output stage of the timer drives done in the flat ra_core")
        for index in drivers:
            fields = body[index].split()
            fields[1:4:2] = ["done_timer" if field == "done" else field for field in fields[1:4:2]]
            body[index] = " ".join(fields)
    # Source and far end are matched, so the line halves the step and the output buffer doubles it.
    # With its default abs of 1 V/s the line set a breakpoint after every time point on slope noise,
    # and the run crawled and stopped with "timestep too small"; 1 V/ns still marks every edge of done.
    return body + [
        f"cdone_timer done_timer vss {TIMER_LOAD:.3g}",
        "edone_drive done_send vss done_timer vss 1",
        f"rdone_send done_send done_line_in {LINE_OHMS}",
        f"tdone_line done_line_in vss done_line_out vss z0={LINE_OHMS} td={delay:.4g} rel=1 abs=1e9",
        f"rdone_end done_line_out vss {LINE_OHMS}",
        "edone_receive done vss done_line_out vss 2",
    ]


def _drives_done(fields):
    """A flat MOS line (name drain gate source bulk model ...) gated by a net of the timer, with done at drain or source."""
    return (len(fields) > 5 and fields[0][:1].lower() == "x" and fields[2].lower().startswith("xtimer_")
            and "done" in (fields[1], fields[3]))


def done_before_open(waves, vdd, after):
    """Time at which done last rose before the stage-2 switches opened at the end of the amplification."""
    missing = [name for name in ("time", "xadc.xcore.closed", "xadc.done") if name not in waves]
    if missing:
        raise codes.MeasurementError(f"no waveform of {', '.join(missing)}")
    time = waves["time"]
    falls = codes.edges(time, waves["xadc.xcore.closed"], vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise codes.MeasurementError("the stage-2 switches never opened")
    rises = codes.edges(time, waves["xadc.done"], vdd / 2)
    rises = rises[(rises > after) & (rises < falls[0])]
    if len(rises) == 0:
        raise codes.MeasurementError("done did not rise before the switches opened")
    return rises[-1]


def change_pct(changed, plain):
    """Relative change of each held residue, in percent of the one without the change."""
    changed, plain = np.asarray(changed, float), np.asarray(plain, float)
    if changed.shape != plain.shape or len(plain) == 0 or not np.all(np.isfinite(changed)) \
            or not np.all(np.isfinite(plain)):
        raise codes.MeasurementError("held residues missing or not finite")
    if np.any(np.abs(plain) < 1e-3):
        raise codes.MeasurementError("a held residue is under 1 mV, too small to compare against")
    return (changed / plain - 1) * 100


def residue_after_stage1(vin, stage1):
    """Input left for the amplifier, from the stage-1 sum that sets the DAC level at P - 33.5 LSB1."""
    if stage1 is None:
        raise codes.MeasurementError("no stage-1 sum")
    return vin - (stage1 - 33.5) * codes.LSB1


def deviation_pct(in_circuit, block):
    """Largest distance of the held residues in the converter from the block bench's, in percent of the latter."""
    return float(np.max(np.abs(change_pct(in_circuit, block))))


def views_only(corner, timing, vin):
    """Inputs in both views of the sequencer, both views at once, and what tells them apart."""
    with ThreadPoolExecutor(2) as pool:
        runs = {view: pool.submit(convert_parts, corner, [[value] for value in vin], TRIM, timing, name=f"held_{view}",
                                  probes=PROBES, view=view, fine=True) for view in (TRANSISTOR, MIXED)}
        transistor, mixed = runs[TRANSISTOR].result(), runs[MIXED].result()
    for value, result in zip(vin, transistor):
        if result.codes[0] is None:
            raise SimulationError(f"no code for the input of {value * 1e3:.2f} mV")
    figures = views.summary([(views.conversion(a, corner.vdd), views.conversion(b, corner.vdd))
                             for a, b in zip(mixed, transistor)])
    for index, result in enumerate(transistor):
        figures[f"held_converter_mv_{index}"] = views.held_residue(result.waves, corner.vdd, result.sampling[0]) * 1e3
    figures["run_seconds_mixed"] = sum(result.run_seconds for result in mixed)
    figures["run_seconds_transistor"] = sum(result.run_seconds for result in transistor)
    figures["retried_runs"] = sum(result.retries > 0 for result in transistor + mixed)
    return figures


def main():
    corner = Corner.from_environment()
    timing = Timing()
    vin = [value * codes.LSB1 for value in INPUTS_LSB1]
    # the block comparison and the hold instant are judged at nominal tt. A mismatch sample at another
    # corner compares the two views of the sequencer alone, on one input, so that two samples take both
    # signs of the residue
    if corner.name != "tt" or corner.seed:
        index = (int(corner.seed or 1) - 1) % len(vin)
        figures = views_only(corner, timing, [vin[index]])
        figures["input_index"] = index
        report(codes.check_finite(figures))
        return
    checked = vin + [value * codes.LSB1 for value in SPAN_LSB1]
    results = convert_parts(corner, [[value] for value in checked], TRIM, timing, name="held", probes=PROBES, fine=True)
    in_circuit, residues = [], []
    for value, result in zip(checked, results):
        if result.codes[0] is None:
            raise SimulationError(f"no code for the input of {value * 1e3:.2f} mV")
        residues.append(residue_after_stage1(value, result.stage1[0]))
        in_circuit.append(views.held_residue(result.waves, corner.vdd, result.sampling[0]))

    # same inputs with done 50 ps late, after the plain runs so that at most two run at once
    _, netlist = signoff_files()
    copy = (run_folder() / "netlist_done_delay50.spice").resolve()
    copy.write_text(delayed_netlist(netlist.read_text(), DELAY))
    delayed = convert_parts(corner, [[value] for value in vin], TRIM, timing, name="held_delay50_", probes=PROBES,
                            netlist=copy, fine=True)
    held_delayed, done_shift = [], []
    for value, plain, result in zip(vin, results, delayed):  # the first results are those of vin
        if result.codes[0] is None:
            raise SimulationError(f"no code for the input of {value * 1e3:.2f} mV with done delayed")
        if result.stage1[0] != plain.stage1[0]:
            raise SimulationError(f"stage 1 summed to {result.stage1[0]} with done delayed and to {plain.stage1[0]} "
                                  f"without, for the input of {value * 1e3:.2f} mV")
        held_delayed.append(views.held_residue(result.waves, corner.vdd, result.sampling[0]))
        done_shift.append(done_before_open(result.waves, corner.vdd, result.sampling[0])
                          - done_before_open(plain.waves, corner.vdd, plain.sampling[0]))
    change = change_pct(held_delayed, in_circuit[:len(vin)])

    # the same inputs with the sequencer's mixed view, against the plain runs
    mixed = convert_parts(corner, [[value] for value in vin], TRIM, timing, name="held_mixed", probes=PROBES, view=MIXED,
                          fine=True)
    compared = views.summary([(views.conversion(a, corner.vdd), views.conversion(b, corner.vdd))
                              for a, b in zip(mixed, results[:len(vin)])])

    bench = ra_bench.corner()
    block = [c["held"] for c in ra_bench.run(TRIM, residues, "block", bench["vdd"], bench["vref"], bench["vicm"],
                                             precharge=bench["precharge"])]
    figures = {"deviation_pct": deviation_pct(in_circuit, block), "trim_code": TRIM,
               "retried_runs": sum(result.retries > 0 for result in results),
               "stopped_runs": sum(result.retries for result in results)}
    for index, (x, held, reference) in enumerate(zip(residues, in_circuit, block)):
        figures[f"residue_lsb1_{index}"] = x / codes.LSB1
        figures[f"held_converter_mv_{index}"] = held * 1e3
        figures[f"held_block_mv_{index}"] = reference * 1e3

    # held_delay50_change_pct is the mean over both inputs of the relative change of the held residue
    # when done comes 50 ps late, so the change of the residue gain for that shift of the hold instant
    for index, (held, step, shift) in enumerate(zip(held_delayed, change, done_shift)):
        figures[f"held_delay50_mv_{index}"] = held * 1e3
        figures[f"held_delay50_change_pct_{index}"] = step
        figures[f"done_delay50_shift_ps_{index}"] = shift * 1e12
    figures["held_delay50_change_pct"] = float(np.mean(change))
    # a repeated run took other numerics, which can move the held residue by more than the delay does
    figures["retried_runs_delay50"] = sum(result.retries > 0 for result in delayed)
    figures["stopped_runs_delay50"] = sum(result.retries for result in delayed)
    figures |= compared
    figures["run_seconds_mixed"] = sum(result.run_seconds for result in mixed)
    figures["run_seconds_transistor"] = sum(result.run_seconds for result in results)
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("held_residue", main)

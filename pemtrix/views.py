"""Conversions of the mixed and transistor views of the sequencer, compared on what a wrong view would change."""

import numpy as np

from . import codes

# Decision latches of the sequencer, at transistor level in both views
STAGE2_LATCHES = ("sign", "a1", "b1", "i1", "a2", "a3", "b3", "i3")
LATCH_PROBES = tuple(f"xadc.xseq.{name}" for name in STAGE2_LATCHES)
HELD_PROBES = ("xadc.outp_a", "xadc.outm_a", "xadc.xcore.closed")

D2_LIMIT_LSB2 = 1
HELD_LIMIT_PCT = 1
# The held residue is read just after the stage-2 switches open, before the sequencer moves DAC a to
# its first threshold
READ_DELAY = 100e-12


def stage2_result(sign, a1, b1, i1, a2, a3, b3, i3):
    """D2 in LSB2 from the stage-2 decisions, floor quantisation from -32 to 31."""
    return (0 if sign else -32) + 8 * (a1 + b1 + i1) + 4 * a2 + a3 + b3 + i3


def read_bits(waves, vdd, names, when):
    """Logic level of each named node at time when."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise codes.MeasurementError(f"no waveform of {', '.join(missing)}")
    return tuple(int(codes.value_at(waves["time"], waves[name], when) > vdd / 2) for name in names)


def held_residue(waves, vdd, after):
    """Held differential on DAC a just after the stage-2 switches first open after time after."""
    falls = codes.edges(waves["time"], waves["xadc.xcore.closed"], vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise codes.MeasurementError("the stage-2 switches never opened")
    when = falls[0] + READ_DELAY
    return codes.value_at(waves["time"], waves["xadc.outp_a"], when) - codes.value_at(waves["time"], waves["xadc.outm_a"], when)


def conversion(result, vdd, lead=0.1e-9):
    """Stage-1 bits, D2 and held residue of the single conversion of a run."""
    if len(result.strobes) != 1 or result.strobes[0] is None:
        raise codes.MeasurementError("a compared run must hold exactly one finished conversion")
    when = result.strobes[0] - lead
    stage1 = read_bits(result.waves, vdd, list(codes.STAGE1_WEIGHTS), when)
    d2 = stage2_result(*read_bits(result.waves, vdd, LATCH_PROBES, when))
    return {"stage1": stage1, "d2": d2, "held": held_residue(result.waves, vdd, result.sampling[0])}


def compare(mixed, transistor):
    """Differences of one conversion in the two views, and whether they disagree."""
    if abs(transistor["held"]) < 1e-3:
        raise codes.MeasurementError("a held residue under 1 mV is too small to compare against")
    d2 = abs(mixed["d2"] - transistor["d2"])
    held = abs(mixed["held"] / transistor["held"] - 1) * 100
    stage1 = mixed["stage1"] != transistor["stage1"]
    return {"stage1_differs": int(stage1), "d2_difference_lsb2": d2, "held_difference_pct": held,
            "disagrees": int(stage1 or d2 > D2_LIMIT_LSB2 or held > HELD_LIMIT_PCT)}


def summary(pairs):
    """Figures over every compared conversion: the disagreements and the largest differences."""
    if not pairs:
        raise codes.MeasurementError("no conversion was compared")
    found = [compare(mixed, transistor) for mixed, transistor in pairs]
    return {
        "views_disagree": sum(item["disagrees"] for item in found),
        "view_stage1_differences": sum(item["stage1_differs"] for item in found),
        "view_d2_difference_lsb2": max(item["d2_difference_lsb2"] for item in found),
        "view_held_difference_pct": float(np.max([item["held_difference_pct"] for item in found])),
        "views_compared": len(found),
    }

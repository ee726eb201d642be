"""Held residue inside whole conversions at tt against ra_core's own bench at the same residue and trim code."""

import sys

import numpy as np

from . import codes, ra_bench
from .adc import Corner, Timing, convert_parts
from .ngspice import SimulationError, report, run_bench

# Inputs in LSB1 that leave about +0.3 and -0.3 LSB1 after stage 1, so that the held residue is
# near a third of its span and a gain error shows in it
INPUTS_LSB1 = (3.8, -6.8)
TRIM = 4
PROBES = ("xadc.outp_a", "xadc.outm_a", "xadc.xcore.closed")

# The held residue is read just after the stage-2 switches open, before the sequencer moves DAC a to
# its first threshold
READ_DELAY = 100e-12


def held_at_stage2(waves, vdd, after):
    """Held differential on DAC a just after the stage-2 switches open at the end of the amplification."""
    falls = codes.edges(waves["time"], waves["xadc.xcore.closed"], vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise codes.MeasurementError("the stage-2 switches never opened")
    when = falls[0] + READ_DELAY
    return codes.value_at(waves["time"], waves["xadc.outp_a"], when) - codes.value_at(waves["time"], waves["xadc.outm_a"], when)


def residue_after_stage1(vin, stage1):
    """Input left for the amplifier, from the stage-1 sum that sets the DAC level at P - 33.5 LSB1."""
    if stage1 is None:
        raise codes.MeasurementError("no stage-1 sum")
    return vin - (stage1 - 33.5) * codes.LSB1


def deviation_pct(in_circuit, block):
    """Largest distance of the held residues in the converter from the block bench's, in percent of the latter."""
    in_circuit, block = np.asarray(in_circuit, float), np.asarray(block, float)
    if in_circuit.shape != block.shape or len(block) == 0 or not np.all(np.isfinite(in_circuit)) \
            or not np.all(np.isfinite(block)):
        raise codes.MeasurementError("held residues missing or not finite")
    if np.any(np.abs(block) < 1e-3):
        raise codes.MeasurementError("a block-bench residue is under 1 mV, too small to compare against")
    return float(np.max(np.abs(in_circuit / block - 1)) * 100)


def main():
    corner = Corner.from_environment()
    if corner.name != "tt":
        raise SimulationError(f"the held residue is compared at tt, not {corner.name}")
    timing = Timing()
    vin = [value * codes.LSB1 for value in INPUTS_LSB1]
    results = convert_parts(corner, [[value] for value in vin], TRIM, timing, name="held", probes=PROBES)
    in_circuit, residues = [], []
    for value, result in zip(vin, results):
        if result.codes[0] is None:
            raise SimulationError(f"no code for the input of {value * 1e3:.2f} mV")
        residues.append(residue_after_stage1(value, result.stage1[0]))
        in_circuit.append(held_at_stage2(result.waves, corner.vdd, result.sampling[0]))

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
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("held_residue", main)

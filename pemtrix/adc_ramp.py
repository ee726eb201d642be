"""Slow full-scale ramp of 32 conversions, after a trim by conversions of the DC inputs, both with the mixed view."""


import numpy as np

from . import codes
from .adc import MIXED, Corner, Timing, convert_parts
from .adc_dc import Trim
from .ngspice import SimulationError, report, run_bench
from .trim import row_band, verdict

# 2.019 LSB1 a conversion, so successive residues differ. Each conversion runs alone on the ramp's slope.
RAMP_LSB1 = (-31.3, 31.3)
CONVERSIONS = 32


def main():
    corner = Corner.from_environment()
    trim = Trim(corner, Timing(), name="trim")
    code = trim.run()
    vin = np.linspace(*RAMP_LSB1, CONVERSIONS) * codes.LSB1
    timing = Timing()
    slope = float(vin[1] - vin[0]) / timing.period
    parts = [[float(value)] for value in vin]
    results = convert_parts(corner, parts, code, timing, name="ramp", ramp=slope, view=MIXED)
    found = [value for result in results for value in result.codes]
    sampled = [value for result in results for value in result.vin]
    missing = sum(value is None for value in found)
    if missing:
        raise SimulationError(f"{missing} of {CONVERSIONS} conversions gave no code")
    errors = codes.code_errors(found, sampled)
    figures = {
        "worst_error_lsb": codes.worst_error(found, sampled),
        "mean_error_lsb": float(np.mean(errors)),
        "run_seconds_longest": max(result.run_seconds for result in results),
        "retried_runs": sum(result.retries > 0 for result in results)
        + sum(result.retries > 0 for runs in trim.results.values() for result in runs.values()),
        "stopped_runs": sum(result.retries for result in results)
        + sum(result.retries for runs in trim.results.values() for result in runs.values()),
    }
    figures |= verdict(code, trim.gains, row_band())
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_ramp", main)

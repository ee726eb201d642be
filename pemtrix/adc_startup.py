"""Power-up with the clock running: missed conversions and the first good conversion."""

import math

from . import codes
from .adc import MIXED, TRANSISTOR, Corner, Timing, convert
from .ngspice import report, run_bench

RAMP = 400e-9
AFTER_RAMP = 5
NEVER = 99
# Residues of +0.2, +0.2 and -0.15 LSB1 in three stage-1 bins far apart
INPUTS_LSB1 = (10.7, -18.3, 3.35)
IDEAL_LIMIT_LSB = 8
SETTLED_LIMIT_LSB = 2
UNTRIMMED = 4
# At tt the figures are the transistor-level sequencer's own power-up. ss_cold and ff_hot run the mixed
# view, whose code arithmetic and output latches sit in Icarus; every cell that a supply ramp or an
# analog handshake can upset stays at transistor level there too (note on the gate-level sequencer)
VIEW = {"tt": TRANSISTOR}


def missed(strobes, next_rises):
    """Conversions with no drdy before the next rising clock edge.

    A rising clock edge ends an unfinished conversion and still raises drdy, so only a drdy before
    that edge shows a conversion that finished.
    """
    if len(strobes) != len(next_rises):
        raise codes.MeasurementError(f"{len(strobes)} strobes for {len(next_rises)} clock edges")
    return sum(strobe is None or strobe >= rise for strobe, rise in zip(strobes, next_rises))


def first_good(found, vin, ideal_limit=IDEAL_LIMIT_LSB, settled_limit=SETTLED_LIMIT_LSB):
    """Conversions before every later code lies within ideal_limit of its ideal code and within settled_limit
    of the last code of the same input; a missing code counts as bad.

    A run whose last conversion of any input gave no code never showed a good conversion, and gives NEVER.
    """
    if len(found) != len(vin):
        raise codes.MeasurementError(f"{len(found)} codes for {len(vin)} inputs")
    settled = {}
    for code, value in zip(found, vin):
        settled[value] = code
    if not found or any(code is None for code in settled.values()):
        return NEVER
    good = len(found)
    for index in range(len(found) - 1, -1, -1):
        code, value = found[index], vin[index]
        if (code is None or abs(code - codes.ideal_code(value)) > ideal_limit
                or abs(code - settled[value]) > settled_limit):
            break
        good = index
    return NEVER if good == len(found) else good


def main():
    corner = Corner.from_environment()
    timing = Timing(start=20e-9)
    skipped = math.ceil((RAMP - timing.start) / timing.period)
    count = skipped + AFTER_RAMP
    vin = [INPUTS_LSB1[index % len(INPUTS_LSB1)] * codes.LSB1 for index in range(count)]
    result = convert(corner, vin, UNTRIMMED, timing, name="startup", startup=RAMP, view=VIEW.get(corner.name, MIXED))
    after = list(range(skipped, count))
    rises = [timing.start + (index + 1) * timing.period for index in after]
    figures = {
        "missed_drdy": missed([result.strobes[index] for index in after], rises),
        "first_good_conversion": first_good([result.codes[index] for index in after], [vin[index] for index in after]),
        "retried_runs": int(result.retries > 0),
        "stopped_runs": result.retries,
    }
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_startup", main)

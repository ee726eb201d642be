"""Power-up with the clock running: missed drdy cycles and the first good conversion."""

import math

from . import codes
from .adc import Corner, Timing, convert
from .ngspice import report, run_bench

RAMP = 400e-9
AFTER_RAMP = 6
NEVER = 99
VIN = 0.3
LIMIT_LSB = 8


def first_good(errors, limit=LIMIT_LSB):
    """Conversions before every later code lies within limit; a missing code counts as bad.

    A run whose last code is bad never showed a good conversion, and gives NEVER.
    """
    good = len(errors)
    if not errors or errors[-1] is None or abs(errors[-1]) > limit:
        return NEVER
    for index in range(len(errors) - 1, -1, -1):
        if errors[index] is None or abs(errors[index]) > limit:
            break
        good = index
    return good


def main():
    corner = Corner.from_environment()
    timing = Timing(start=20e-9)
    skipped = math.ceil((RAMP - timing.start) / timing.period)
    count = skipped + AFTER_RAMP
    result = convert(corner, [VIN] * count, 4, timing, name="startup", startup=RAMP)
    after = list(range(skipped, count))
    missed = sum(result.codes[index] is None for index in after)
    errors = [None if result.codes[index] is None else result.codes[index] - codes.ideal_code(VIN) for index in after]
    figures = {"missed_drdy": missed, "first_good_conversion": first_good(errors)}
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_startup", main)

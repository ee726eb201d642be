"""Three conversions with full-scale steps, 20 ns of acquisition and the slowest trim code."""


from . import codes
from .adc import Corner, Timing, convert
from .ngspice import SimulationError, report, run_bench

SLOWEST_TRIM = 0
STEPS_V = (-0.88, 0.88, -0.88)


def main():
    corner = Corner.from_environment()
    timing = Timing(acquisition=20e-9)
    result = convert(corner, STEPS_V, SLOWEST_TRIM, timing, name="speed")
    cycles = result.cycle_times()
    if any(cycle is None for cycle in cycles):
        raise SimulationError("a conversion gave no code before the next sampling edge")
    figures = {
        "cycle_ns": (timing.acquisition + max(cycles)) * 1e9,
        "worst_error_lsb": codes.worst_error(result.codes, result.vin),
        "retried_runs": int(result.retries > 0),
        "stopped_runs": result.retries,
    }
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_speed", main)

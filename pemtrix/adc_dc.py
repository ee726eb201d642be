"""Trim by conversions, then eight DC inputs: linearity, worst error and power."""


from . import codes
from .adc import Corner, Timing, convert, convert_parts
from .ngspice import SimulationError, report, run_bench
from .trim import search

# Residues spread over both signs and the stage-2 quarters; the second and fifth lie within 0.05 LSB1 of a transition
DC_INPUTS_LSB1 = (-27.93, -19.04, -10.62, -3.19, 2.03, 9.71, 17.44, 26.88)

# The eight inputs run as two processes side by side, and power is taken over all but the first period of each
PROCESSES = 2

# Two inputs 0.9 LSB1 apart inside one stage-1 bin, whose code difference is 14.4 codes at a gain of 32
TRIM_INPUTS_LSB1 = (5.05, 5.95)


def gain_from_codes(low, high, inputs=TRIM_INPUTS_LSB1):
    """Residue gain implied by two codes of one stage-1 bin."""
    if low is None or high is None:
        raise codes.MeasurementError("a trim conversion gave no code")
    span = (inputs[1] - inputs[0]) * codes.LSB1 / codes.LSB
    return 32.0 * (high - low) / span


def trim_by_conversions(corner, folder):
    """Three binary steps of two conversions, each in the same netlist and mismatch sample."""
    measured = {}

    def measure(code):
        result = convert(corner, [value * codes.LSB1 for value in TRIM_INPUTS_LSB1], code, folder=folder, name=f"trim{code}")
        measured[code] = gain_from_codes(*result.codes)
        return measured[code]

    code, _ = search(measure, 32.0, bits=3)
    return code, measured


def main():
    corner = Corner.from_environment()
    code, measured = trim_by_conversions(corner, None)
    vin = [value * codes.LSB1 for value in DC_INPUTS_LSB1]
    timing = Timing()
    size = len(vin) // PROCESSES
    results = convert_parts(corner, [vin[index:index + size] for index in range(0, len(vin), size)], code, timing, name="dc")
    found = [value for result in results for value in result.codes]
    sampled = [value for result in results for value in result.vin]
    if any(value is None for value in found):
        missing = [index for index, value in enumerate(found) if value is None]
        raise SimulationError(f"no code for inputs {missing}")
    power = {"i_logic": [], "i_vdd": [], "i_vref": []}
    for result in results:
        waves = result.waves
        start, stop = timing.start + timing.period, timing.start + len(result.vin) * timing.period
        for name in power:
            volts = corner.vref if name == "i_vref" else corner.vdd
            power[name].append(codes.average_power(waves["time"], waves[name], volts, start, stop))
    logic, analog, reference = (sum(power[name]) / len(power[name]) for name in ("i_logic", "i_vdd", "i_vref"))
    figures = {
        "inl_lsb": codes.line_distance(found, sampled),
        "worst_error_lsb": codes.worst_error(found, sampled),
        "power_uw": (logic + analog + reference) * 1e6,
        "power_logic_uw": logic * 1e6,
        "power_analog_uw": analog * 1e6,
        "power_vref_uw": reference * 1e6,
        "trim_code": code,
        "run_seconds": sum(result.run_seconds for result in results),
    }
    figures |= {f"trim_gain_code{key}": value for key, value in sorted(measured.items())}
    figures |= {f"code{index}": value for index, value in enumerate(found)}
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_dc", main)

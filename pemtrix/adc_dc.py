"""Trim by conversions of the eight DC inputs and their linearity and worst error, or the power at typical."""


import math

from . import codes
from .adc import MIXED, TRANSISTOR, Corner, Timing, convert_parts
from .ngspice import SimulationError, report, run_bench
from .trim import row_band, verdict, walk

# Residues spread over both signs and the stage-2 quarters; the second and fifth lie within 0.05 LSB1 of a transition
DC_INPUTS_LSB1 = (-27.93, -19.04, -10.62, -3.19, 2.03, 9.71, 17.44, 26.88)

# Each input is converted in a run of its own, with the sequencer's mixed view, whose code arithmetic and
# output latches run in Icarus (note on the gate-level sequencer)

# The trim tries codes on four inputs whose residues stay spread under a latch offset of 0.3 LSB1, and converts
# the other four only at the code it keeps
TRIM_INPUTS = (0, 2, 4, 5)

UNTRIMMED = 4
TRIM_STEP = 0.04  # designed gain step a code
TRIM_RUNS = 2

# The walk starts where the block bench's trim lands at each corner, so a walk that confirms its first
# code converts the other inputs at once and needs no second set of trim conversions
START_CODE = {"tt": 4, "ss_cold": 0, "ff_hot": 7}

# POWER
# The nominal typical run serves the power row alone, which reads a whole period of each conversion and
# all of the logic's current, so it converts four inputs at the middle code and no trim, with the
# sequencer at transistor level
POWER_INPUTS = (0, 2, 5, 7)

# A code whose stage-2 parts hardly follow the residue gives no slope to walk on. The walk then stops at
# the code it has, and the linearity printed is that of the untrimmed converter.
NO_GAIN = 1.0


class NoGain(ValueError):
    pass


class Trim:
    """DC inputs converted at each code that the walk tries, each in the same netlist and mismatch sample."""

    def __init__(self, corner, timing, name="dc"):
        self.corner, self.timing, self.name = corner, timing, name
        self.vin = [value * codes.LSB1 for value in DC_INPUTS_LSB1]
        self.results = {}
        self.gains = {}
        self.stopped = False

    def convert(self, code, indices, tag):
        results = convert_parts(self.corner, [[self.vin[index]] for index in indices], code, self.timing,
                                name=f"{self.name}_code{code}{tag}_", view=MIXED)
        missing = [index for index, result in zip(indices, results) if None in result.codes]
        if missing:
            raise SimulationError(f"code {code}: no code for inputs {missing}")
        return dict(zip(indices, results))

    def measure(self, code):
        self.results[code] = self.convert(code, TRIM_INPUTS, "")
        runs = list(self.results[code].values())
        self.gains[code] = codes.gain_from_codes([r.codes[0] for r in runs], [r.vin[0] for r in runs],
                                                 [r.stage1[0] for r in runs])
        if self.gains[code] < NO_GAIN:
            raise NoGain(f"code {code}: the stage-2 parts of the codes do not follow the residue")
        return self.gains[code]

    def run(self):
        start = START_CODE.get(self.corner.name, UNTRIMMED)
        try:
            code, _ = walk(self.measure, 32.0, start=start, step=TRIM_STEP, limit=TRIM_RUNS)
        except NoGain:
            self.stopped = True
            valid = {code: gain for code, gain in self.gains.items() if gain >= NO_GAIN}
            if not valid:
                return start
            return min(valid, key=lambda code: abs(math.log(valid[code] / 32.0)))
        return code

    def all_inputs(self, code):
        """The eight inputs at code, in order, converting those that the trim did not."""
        done = self.results.setdefault(code, {})
        rest = [index for index in range(len(self.vin)) if index not in done]
        if rest:
            done.update(self.convert(code, rest, "_rest"))
        return [done[index] for index in range(len(self.vin))]


def power_run(corner, timing):
    """Power over whole periods of conversions at the middle code, with the sequencer at transistor level."""
    vin = [DC_INPUTS_LSB1[index] * codes.LSB1 for index in POWER_INPUTS]
    results = convert_parts(corner, [[value] for value in vin], UNTRIMMED, timing, name="power", whole_period=True,
                            view=TRANSISTOR)
    power = {"i_logic": [], "i_vdd": [], "i_vref": []}
    for result in results:
        waves = result.waves
        start, stop = timing.start, timing.start + len(result.vin) * timing.period
        for name in power:
            volts = corner.vref if name == "i_vref" else corner.vdd
            power[name].append(codes.average_power(waves["time"], waves[name], volts, start, stop))
    logic, analog, reference = (sum(power[name]) / len(power[name]) for name in ("i_logic", "i_vdd", "i_vref"))
    found = [value for result in results for value in result.codes]
    if None in found:
        raise SimulationError("a conversion of the power run gave no code")
    figures = {
        "power_uw": (logic + analog + reference) * 1e6,
        "power_logic_uw": logic * 1e6,
        "power_analog_uw": analog * 1e6,
        "power_vref_uw": reference * 1e6,
        "power_trim_code": UNTRIMMED,
        "power_worst_error_lsb": codes.worst_error(found, vin),
        "run_seconds": sum(result.run_seconds for result in results),
        "retried_runs": sum(result.retries > 0 for result in results),
        "stopped_runs": sum(result.retries for result in results),
    }
    return figures | {f"power_code{index}": value for index, value in zip(POWER_INPUTS, found)}


def main():
    corner = Corner.from_environment()
    timing = Timing()
    if corner.name == "tt" and not corner.seed:
        report(codes.check_finite(power_run(corner, timing)))
        return
    trim = Trim(corner, timing)
    code = trim.run()
    results = trim.all_inputs(code)
    found = [value for result in results for value in result.codes]
    sampled = [value for result in results for value in result.vin]
    figures = {
        "inl_lsb": codes.line_distance(found, sampled),
        "worst_error_lsb": codes.worst_error(found, sampled),
        "gain_from_codes": trim.gains[code],
        "trim_runs": len(trim.gains),
        "trim_stopped": int(trim.stopped),
        "run_seconds": sum(result.run_seconds for runs in trim.results.values() for result in runs.values()),
        "retried_runs": sum(result.retries > 0 for runs in trim.results.values() for result in runs.values()),
        "stopped_runs": sum(result.retries for runs in trim.results.values() for result in runs.values()),
    }
    figures |= {f"trim_gain_code{key}": value for key, value in sorted(trim.gains.items())}
    figures |= verdict(code, trim.gains, row_band())
    figures |= {f"code{index}": value for index, value in enumerate(found)}
    report(codes.check_finite(figures))


if __name__ == "__main__":
    run_bench("adc_dc", main)

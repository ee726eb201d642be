"""Codes of the converter: reading them from waveforms, their ideal values, and their errors."""

import math

import numpy as np

FULL_SCALE = 1.8
BITS = 10
LSB = FULL_SCALE / 2**BITS
LSB1 = FULL_SCALE / 64


class MeasurementError(ValueError):
    pass


def ideal_code(vin):
    """The code that an ideal converter gives, as a real number: the centre of code k lies at (k - 511.5) LSB."""
    return np.asarray(vin, float) / LSB + 2**BITS / 2 - 0.5


def code_errors(codes, vin):
    """Each code less its ideal value, in LSB; offset and gain included."""
    codes, vin = _pair(codes, vin)
    return codes - ideal_code(vin)


def worst_error(codes, vin):
    """The largest distance of a code from its ideal value, in LSB."""
    errors = code_errors(codes, vin)
    return float(np.max(np.abs(errors)))


def line_distance(codes, vin):
    """The largest distance of a code from the least-squares line through all the codes, in LSB."""
    codes, vin = _pair(codes, vin)
    if len(codes) < 3:
        raise MeasurementError("a line fit needs at least three codes")
    slope, offset = np.polyfit(vin, codes, 1)
    return float(np.max(np.abs(codes - (slope * vin + offset))))


def _pair(codes, vin):
    codes, vin = np.asarray(codes, float), np.asarray(vin, float)
    if codes.shape != vin.shape or codes.ndim != 1 or len(codes) == 0:
        raise MeasurementError(f"{len(np.atleast_1d(codes))} codes for {len(np.atleast_1d(vin))} inputs")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(vin))):
        raise MeasurementError("a code or an input is not a number")
    return codes, vin


def edges(time, signal, level, rising=True):
    """The times at which signal crosses level, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def read_codes(waves, vdd, windows, delay=0.5e-9):
    """One code for each (start, stop) window: dout read shortly after the first rising edge of drdy in it.

    A window with no such edge gives None, so that a missed conversion is counted, never skipped.
    """
    time = waves["time"]
    ready = edges(time, waves["drdy"], vdd / 2)
    codes, strobes = [], []
    for start, stop in windows:
        inside = ready[(ready > start) & (ready <= stop)]
        if len(inside) == 0:
            codes.append(None)
            strobes.append(None)
            continue
        when = inside[0] + delay
        bits = [value_at(time, waves[f"dout{bit}"], when) > vdd / 2 for bit in range(BITS)]
        codes.append(sum(1 << bit for bit, high in enumerate(bits) if high))
        strobes.append(float(inside[0]))
    return codes, strobes


# Stage-1 decisions as the DAC controls hold them, with their weights. Each decision moves the DAC up or
# down by half its weight in LSB1, so the sum P of the weights of the decisions of 1 sets the level at
# P - 33.5 LSB1.
STAGE1_WEIGHTS = {"ctl_p6": 32, "ctl_m5": 16, "ctl_m4": 8, "ctl_m3": 4, "ctl_m2": 4, "ctl_m1": 2, "ctl_m0": 1}


def read_stage1(waves, vdd, strobes, lead=0.1e-9):
    """The weighted sum of the stage-1 decisions of each conversion, read just before its strobe.

    The controls hold the decisions until the clock clears them after drdy. A conversion with no
    strobe gives None.
    """
    time = waves["time"]
    sums = []
    for strobe in strobes:
        if strobe is None:
            sums.append(None)
            continue
        when = strobe - lead
        sums.append(sum(weight for name, weight in STAGE1_WEIGHTS.items() if value_at(time, waves[name], when) > vdd / 2))
    return sums


def gain_from_codes(codes, vin, stage1):
    """Residue gain that a set of conversions shows: 32 times the slope of the stage-2 part of each code against its residue.

    One unit of the stage-1 sum is one LSB1, 16 codes, so code - 16 * sum is the stage-2 part plus a constant,
    and vin / LSB - 16 * sum is the residue plus the same kind of constant. The fit needs no knowledge of the
    latch offset or of which bin a conversion fell into.
    """
    codes, vin = _pair(codes, vin)
    stage1 = np.asarray(stage1, float)
    if stage1.shape != codes.shape or not np.all(np.isfinite(stage1)):
        raise MeasurementError("a stage-1 sum is missing")
    if len(codes) < 3:
        raise MeasurementError("a gain fit needs at least three conversions")
    residue = vin / LSB - LSB1 / LSB * stage1
    if np.ptp(residue) < 4:
        raise MeasurementError("the residues span less than a quarter of a stage-1 step")
    if np.ptp(residue) > 2 * LSB1 / LSB:
        raise MeasurementError("the residues span more than two stage-1 steps, so the stage-1 sums do not fit the inputs")
    return 32.0 * float(np.polyfit(residue, codes - LSB1 / LSB * stage1, 1)[0])


def read_table(path, names):
    """A table that ngspice's wrdata wrote: a time column before each vector. Garbled or short files raise."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
            if len(values) != 2 * len(names):
                raise MeasurementError(f"{path}:{number}: {len(values)} columns for {len(names)} vectors")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no waveform")
    data = np.array(rows)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if not np.all(np.diff(waves["time"]) >= 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return waves


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over a window, from the current into the source (negative when it delivers)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current) * volts
    return float(np.trapezoid(drawn, grid) / (stop - start)) if hasattr(np, "trapezoid") else float(np.trapz(drawn, grid) / (stop - start))


def check_finite(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"no value for {name}")
    return figures

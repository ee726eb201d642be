"""Behavioural model of the converter, with its parameters read from the cell netlists, the kit and block runs."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pemtrix import codes

BOLTZMANN = 1.380649e-23
LSB1 = codes.LSB1
LSB2 = 0.028125  # held residue step at the stage-2 DACs, V
STAGE1_BITS = [6, 5, 4, 3, 2, 1, 0]  # decision order; bit 6 moves up, the rest down
CORRECTION_WEIGHTS = dict(zip(STAGE1_BITS, codes.STAGE1_WEIGHTS.values()))  # what the sequencer adds
SAMPLES = 4096
CYCLES = 1967  # 2.401 MHz at 5 MS/s, odd so that every code of the record is a different phase
AMPLITUDE = 0.85  # V peak differential, 0.5 dB below full scale
SEEDS = range(1, 21)


# NETLIST
def subcircuits(text):
    """Each subcircuit's ports and body lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["body"].append(words)
    return found


def _instances(cells, cell):
    """Instance lines of a cell as (name, nodes, master, parameters)."""
    out = []
    for words in cells[cell]["body"]:
        if not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        out.append((words[0], plain[:-1], plain[-1], parameters))
    return out


def length(text):
    """A plain SPICE length such as 1.58u, in metres."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|n)?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a plain length")
    return float(match[1]) * {"u": 1e-6, "n": 1e-9, None: 1.0}[match[2]]


def unit_count(cells, master, unit):
    """Number of unit capacitors inside a capacitor subcircuit."""
    if master == unit:
        return 1
    if master not in cells:
        raise ValueError(f"capacitor {master} is not in the netlist")
    return sum(unit_count(cells, inner, unit) for _, _, inner, _ in _instances(cells, master))


def stage1_array(text, half="s1_half", unit="s1_cap1"):
    """Units of each stage-1 bit, the bits that sample the input, each bit's rest level, and the unit's MIM size."""
    cells = subcircuits(text)
    units, sampled, rest = {}, set(), {}
    for name, nodes, master, _ in _instances(cells, half):
        bit = re.fullmatch(r"X([csd])(\d)", name, re.IGNORECASE)
        if not bit:
            continue
        kind, k = bit[1].lower(), int(bit[2])
        if kind == "c":
            units[k] = unit_count(cells, master, unit)
        elif kind == "s":
            sampled.add(k)
        else:
            rest[k] = "vss" if master == "s1_drive_up" else "vref"
    if sorted(units) != sorted(STAGE1_BITS) or sorted(rest) != sorted(STAGE1_BITS):
        raise ValueError(f"{half} has capacitors for bits {sorted(units)} and drivers for {sorted(rest)}")
    mim = [p for _, _, master, p in _instances(cells, unit) if master == "cap_cmim"]
    if len(mim) != 1:
        raise ValueError(f"{unit} holds {len(mim)} MIM devices, not one")
    return units, sampled, rest, (length(mim[0]["w"]), length(mim[0]["l"]))


def dac_side_units(text, cell="s2_dac", unit="s2_dac_unit", top="topp"):
    """Unit capacitors on one top plate of a stage-2 DAC, and the unit's MIM size."""
    cells = subcircuits(text)
    count = sum(1 for _, nodes, master, _ in _instances(cells, cell) if master == unit and nodes[0] == top)
    mim = [p for _, _, master, p in _instances(cells, unit) if master == "cap_cmim"]
    if count == 0 or len(mim) != 1:
        raise ValueError(f"{cell} has {count} units on {top}")
    return count, (length(mim[0]["w"]), length(mim[0]["l"]))


def gate_devices(text, cell, gates):
    """Width and length of each MOS in a cell whose gate is one of the given nets, with its polarity."""
    found = []
    for name, nodes, master, parameters in _instances(subcircuits(text), cell):
        if master.startswith("sg13_lv_") and nodes[1] in gates:
            found.append((master.removeprefix("sg13_lv_"), length(parameters["w"]), length(parameters["l"])))
    if len(found) != len(gates):
        raise ValueError(f"{cell}: {len(found)} devices on the gates {gates}")
    return found


# KIT
def _kit_file(pdk, name):
    path = Path(pdk) / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise ValueError(f"the kit has no {name}")
    return path.read_text()


def mim_matching(pdk):
    """Relative sigma of a MIM times the square root of its area in um2, from the kit's mismatch model."""
    text = _kit_file(pdk, "capacitors_mod_mismatch.lib")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not match or "sqrt(l*w*1e12)" not in text:
        raise ValueError("the kit's MIM mismatch model has changed its form")
    return float(match[1])


def mim_density(pdk):
    """Typical MIM area and perimeter capacitance, F/um2 and F/um."""
    corners = _kit_file(pdk, "cornerCAP.lib")
    area = re.search(r"\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+)", corners, re.S)
    edge = re.search(r"model cmim_core C \(.*?CJSW=([0-9.eE+-]+)", _kit_file(pdk, "capacitors_mod.lib"))
    if not area or not edge:
        raise ValueError("the kit's MIM capacitance is not where it was")
    return float(area[1]), float(edge[1])


def mim_capacitance(pdk, size):
    area, edge = mim_density(pdk)
    width, height = (s * 1e6 for s in size)
    return area * width * height + edge * 2 * (width + height)


def vt_matching(pdk, polarity):
    """Threshold mismatch coefficient of sg13_lv devices, V um."""
    text = _kit_file(pdk, "sg13g2_moslv_mismatch.lib")
    match = re.search(rf"sg13g2_lv_{polarity}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise ValueError(f"no threshold mismatch for lv {polarity}")
    return float(match[1])


def offset_sigma(pdk, devices, pairs=1):
    """Input offset sigma of a comparator whose threshold is the mean of its pairs, from the input devices alone."""
    variance = sum((vt_matching(pdk, kind) / math.sqrt(w * l * 1e12)) ** 2 for kind, w, l in devices)
    return math.sqrt(variance) / pairs


def integrated_noise(frequency, density, window, start):
    """rms of an input noise density seen through an integration over window, from start upwards."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    keep = frequency >= start
    if keep.sum() < 4 or not np.all(np.isfinite(density)) or window <= 0:
        raise codes.MeasurementError("the noise spectrum is too short or not a number")
    shape = np.sinc(frequency[keep] * window) ** 2
    return float(math.sqrt(np.trapezoid(density[keep] ** 2 * shape, frequency[keep])))


# RESIDUE LAW
@dataclass(frozen=True)
class Law:
    """Held residue against the latch input (V): a cubic over the block run's grid, straight beyond it."""
    coefficients: tuple
    low: float
    high: float

    @classmethod
    def fit(cls, inputs, held):
        inputs, held = np.asarray(inputs, float), np.asarray(held, float)
        if inputs.shape != held.shape or len(inputs) < 5 or not np.all(np.isfinite(inputs) & np.isfinite(held)):
            raise codes.MeasurementError("the held residue grid needs at least five points")
        return cls(tuple(np.polyfit(inputs, held, 3)), float(inputs.min()), float(inputs.max()))

    def __call__(self, latch_input):
        latch_input = np.asarray(latch_input, float)
        inside = np.clip(latch_input, self.low, self.high)
        slope = np.polyder(self.coefficients)
        return np.polyval(self.coefficients, inside) + np.polyval(slope, inside) * (latch_input - inside)


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    units: dict  # stage-1 units of each bit
    sampled: frozenset
    rest: dict
    unit_capacitance: float  # F
    unit_sigma: float  # relative sigma of one stage-1 unit
    parasitic: float  # top-plate capacitance besides the array, F a side
    vref: float
    temperature: float  # C
    law: Law
    comparator_offset_sigma: float  # stage-1 latch, V at the top plates
    mode_offset_sigma: float  # amplifier less comparator threshold, V at the top plates
    latch_noise: float  # V rms at the top plates, each decision and the amplification
    stage2_capacitance: float  # F a side of one stage-2 DAC
    stage2_offset_sigma: float  # V
    interp_offset_sigma: float  # V
    stage2_noise: float  # V rms a decision
    mode_offset: float = None  # fixed in place of a draw
    gain_factor: float = 1.0

    def total_capacitance(self):
        return self.unit_capacitance * sum(self.units.values()) + self.parasitic


def parasitic_from_attenuation(units, sampled, unit_capacitance, attenuation):
    """Top-plate capacitance outside the array that gives the attenuation a block run shows."""
    sampled_c = unit_capacitance * sum(units[k] for k in sampled)
    extra = sampled_c / attenuation - unit_capacitance * sum(units.values())
    if not 0 <= extra < sampled_c:
        raise codes.MeasurementError(f"attenuation {attenuation:.4f} gives {extra * 1e15:.1f} fF of parasitic")
    return extra


# CONVERTER
@dataclass(frozen=True)
class Die:
    """One die's fixed draws: both sides' capacitors and every comparator's offset."""
    capacitors: dict  # (side, bit) -> F
    comparator_offset: float
    amplifier_offset: float
    offsets_stage2: tuple  # comparator A, comparator B, interpolator


def draw_die(parameters, rng, mismatch=True):
    p = parameters
    capacitors = {}
    for side in "pm":
        for k in STAGE1_BITS:
            n = p.units[k]
            spread = p.unit_sigma * math.sqrt(n) * rng.standard_normal() if mismatch else 0.0
            capacitors[side, k] = p.unit_capacitance * (n + spread)
    comparator = p.comparator_offset_sigma * rng.standard_normal() if mismatch else 0.0
    mode = p.mode_offset
    if mode is None:
        mode = p.mode_offset_sigma * rng.standard_normal() if mismatch else 0.0
    stage2 = tuple(s * rng.standard_normal() if mismatch else 0.0
                   for s in (p.stage2_offset_sigma, p.stage2_offset_sigma, p.interp_offset_sigma))
    return Die(capacitors, comparator, comparator + mode, stage2)


def convert(parameters, die, vin, rng=None):
    """Codes, stage-1 weight sums and stage-2 results (LSB2) for differential inputs vin (V); rng None is noiseless."""
    p = parameters
    vin = np.asarray(vin, float)
    count = vin.shape

    def noise(sigma):
        return sigma * rng.standard_normal(count) if rng is not None else np.zeros(count)

    # STAGE-1 SAMPLING
    total = {side: sum(die.capacitors[side, k] for k in STAGE1_BITS) + p.parasitic for side in "pm"}
    level = {"vss": 0.0, "vref": p.vref}
    top = {}
    for side, sign in (("p", 1), ("m", -1)):
        charge = sum(die.capacitors[side, k] * (level[p.rest[k]] - sign * vin / 2) for k in p.sampled)
        top[side] = charge / total[side]
    kelvin = p.temperature + 273.15
    sampling = noise(math.sqrt(BOLTZMANN * kelvin * (1 / total["p"] + 1 / total["m"])))
    latch_input = top["m"] - top["p"] + sampling

    # STAGE-1 DECISIONS
    weight_sum = np.zeros(count, int)
    for k in STAGE1_BITS:
        high = latch_input + die.comparator_offset + noise(p.latch_noise) > 0
        weight_sum += np.where(high, CORRECTION_WEIGHTS[k], 0)
        # a decision of 1 moves p up for bit 6 and m down for the rest; both lower the latch input
        moved = np.where(high, die.capacitors["p" if k == 6 else "m", k] / total["p" if k == 6 else "m"],
                         die.capacitors["m" if k == 6 else "p", k] / total["m" if k == 6 else "p"])
        latch_input = latch_input - np.where(high, 1, -1) * moved * p.vref

    # AMPLIFICATION
    held = p.gain_factor * p.law(latch_input + die.amplifier_offset + noise(p.latch_noise))
    stage2_sampling = math.sqrt(2 * BOLTZMANN * kelvin / p.stage2_capacitance)
    held_a = (held + noise(stage2_sampling)) / LSB2
    held_b = (held + noise(stage2_sampling)) / LSB2

    # STAGE 2
    offset_a, offset_b, offset_i = (o / LSB2 for o in die.offsets_stage2)
    sigma = p.stage2_noise / LSB2

    def decide(threshold, which):
        seen = {"a": held_a + offset_a, "b": held_b + offset_b, "i": (held_a + held_b) / 2 + offset_i}[which]
        return (seen + noise(sigma) > threshold).astype(int)

    bottom = np.where(held > 0, 0, -32)
    first = decide(bottom + 24, "a") + decide(bottom + 8, "b") + decide(bottom + 16, "i")
    bottom = bottom + 8 * first
    bottom = bottom + 4 * decide(bottom + 4, "a")
    last = decide(bottom + 3, "a") + decide(bottom + 1, "b") + decide(bottom + 2, "i")
    stage2 = bottom + last

    return np.clip(corrected(weight_sum, stage2) >> 1, 0, 2**codes.BITS - 1), weight_sum, stage2


def corrected(weight_sum, stage2):
    """2 * code + e = 32 * D1 + D2 + 1024, with D1 = P - 33.5 the stage-1 level in LSB1."""
    return 32 * np.asarray(weight_sum) + np.asarray(stage2) - 48


# MEASUREMENTS
def tone(samples, cycles, count=SAMPLES):
    """SNDR and SFDR (dB) of a coherent record of count samples holding cycles periods of one sine."""
    try:
        samples = np.asarray(samples, float)
    except (TypeError, ValueError):
        raise codes.MeasurementError("the record holds something that is not a number") from None
    if samples.ndim != 1 or len(samples) != count:
        raise codes.MeasurementError(f"the record has {samples.size} samples, not {count}")
    if not np.all(np.isfinite(samples)):
        raise codes.MeasurementError("the record holds a sample that is not a number")
    if not (0 < cycles < count / 2 and math.gcd(cycles, count) == 1):
        raise codes.MeasurementError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise codes.MeasurementError("the record has no tone or no noise")
    return {"sndr_db": 10 * math.log10(signal / rest.sum()), "sfdr_db": 10 * math.log10(signal / rest.max())}


def worst(figures):
    """The smallest of a list of figures, refusing a missing one."""
    figures = [float(f) for f in figures]
    if not figures or not all(math.isfinite(f) for f in figures):
        raise codes.MeasurementError("a figure is missing")
    return min(figures)


def sine(count=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def spectrum_figures(parameters, seeds=SEEDS):
    """SNDR and SFDR of the near-Nyquist sine, worst of the seeds."""
    found = []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        die = draw_die(parameters, rng)
        out, _, _ = convert(parameters, die, sine(), rng)
        found.append(tone(out, CYCLES))
    return {name: worst(f[name] for f in found) for name in ("sndr_db", "sfdr_db")}


def spectrum(parameters, seed):
    """Power of each bin of one seed's record, in dB below the full-scale sine, and the bins' frequencies in cycles."""
    rng = np.random.default_rng(seed)
    out, _, _ = convert(parameters, draw_die(parameters, rng), sine(), rng)
    power = np.abs(np.fft.rfft(out - np.mean(out))) ** 2
    full_scale = (2**codes.BITS / 2 * SAMPLES / 2) ** 2
    return np.arange(len(power)), 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def residue_gain(parameters, residues, repeats=256, seed=0):
    """Residue gain that the nominal die's corrected sums show at the given input residues (V) about mid-scale.

    The sum keeps the half-code bit, so its step is one LSB2. Each residue converts repeats times, its
    input spread evenly over one code, which is a whole number of LSB2 at gains of 16 and 32, and every
    conversion is fitted at its residue without the spread, so the floor of stage 2 averages out.
    """
    residues = np.asarray(residues, float)
    if residues.ndim != 1 or len(residues) < 3:
        raise codes.MeasurementError("a gain needs at least three residues")
    # A spread across a stage-1 transition would fold part of it into the next bin, so a residue at
    # the edge of the span moves inwards until its spread ends a quarter code short of the transition.
    edge = LSB1 / 2 - 0.75 * codes.LSB
    centres = np.repeat(LSB1 / 2 + np.clip(residues, -edge, edge), repeats)
    spread = np.tile(((np.arange(repeats) + 0.5) / repeats - 0.5) * codes.LSB, len(residues))
    die = draw_die(parameters, None, mismatch=False)
    _, weights, stage2 = convert(parameters, die, centres + spread, np.random.default_rng(seed))
    return codes.gain_from_codes(corrected(weights, stage2) / 2, centres, weights)


def agreement_pct(model_gain, transistor_gain):
    if not (math.isfinite(model_gain) and math.isfinite(transistor_gain) and transistor_gain > 0):
        raise codes.MeasurementError("a gain is missing")
    return 100 * abs(model_gain / transistor_gain - 1)

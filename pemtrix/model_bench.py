"""Model bench: block runs at the corner, then the behavioural model's SNDR, SFDR and residue gain."""

import math
import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from pemtrix import codes, model, ngspice, ra_bench, ra_gain, residue

TRIM_TEMP = 27.0  # the trim of a die is found at 27 C
GRID = ra_gain.CODE_POINTS + ra_gain.SWEEP_POINTS
RATE = 5e6
LIMITS = Path("signoff/pemtrix.toml")


# HELD RESIDUE LAW
def law_run(code, corner):
    """The 13-point held residue grid at one trim code and the corner's temperature, with the common modes."""
    residues = [p * ra_bench.LSB1 for p in GRID]
    text = ngspice.run(ra_bench.deck(code, residues, corner["vdd"], corner["vref"], corner["vicm"],
                                     precharge=corner["precharge"]), ngspice.run_folder(), "model_law")
    found = ngspice.values(text)
    runs = ra_bench.conversions(found, len(residues), corner["vdd"], ra_bench.AMP_RISE + corner["precharge"])
    count = len(residues)
    top = ngspice.require(found, [f"top_{s}_{k}" for k in range(count) for s in "pm"], "model_law")
    held = ngspice.require(found, [f"held_{s}_{k}" for k in range(count) for s in "pm"], "model_law")
    return residues, runs, float(np.mean(top)), float(np.mean(held))


# NOISE
def probe_copy(netlist, cell, nodes):
    """A copy of a subcircuit with internal nodes added to its ports, so a bench can hold them."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise ngspice.SimulationError(f"{cell} is not in the netlist")
    return f".subckt {cell}_probe{match[1]} {' '.join(nodes)}\n{match[2]}.ends\n"


def noise_deck(header, netlist, corner, top_mode, held_mode):
    vdd = corner["vdd"]
    return "\n".join([
        "input noise of the stage-1 latch and a stage-2 comparator with their outputs held at reset",
        f".include {header}",
        f".include {netlist}",
        probe_copy(netlist, "s2_comp", ["xp", "xm"]),
        # KLU breaks .noise, so this deck keeps the Sparse solver
        ".options sparse",
        f"vsup vdd 0 {vdd:g}",
        f"von on 0 {vdd:g}",
        "voff off 0 0",
        "",
        "* STAGE-1 LATCH",
        "xbias bias vdd 0 ra_bias",
        f"vlatch_p latch_p 0 dc {top_mode:.6g} ac 1",
        f"vlatch_m latch_m 0 dc {top_mode:.6g}",
        f"vhold_p hold_p 0 {vdd:g}",
        f"vhold_m hold_m 0 {vdd:g}",
        "xlatch latch_p latch_m on off on hold_p hold_m bias vdd 0 ra_latch",
        "hsense_a sense_a 0 vhold_p 1",
        "hsense latch_sense sense_a vhold_m -1",
        "",
        "* STAGE-2 COMPARATOR",
        f"vcomp_p comp_p 0 dc {held_mode:.6g} ac 1",
        f"vcomp_m comp_m 0 dc {held_mode:.6g}",
        f"vhold_xp hold_xp 0 {vdd:g}",
        f"vhold_xm hold_xm 0 {vdd:g}",
        "xcomp comp_p comp_m on comp_outp comp_outm comp_valid vdd 0 hold_xp hold_xm s2_comp_probe",
        "hcomp_a comp_a 0 vhold_xp 1",
        "hcomp comp_sense comp_a vhold_xm -1",
        "",
        "* STAGE-2 DECISION TIME",
        f"vclk clk 0 pwl(0 0 2n 0 2.05n {vdd:g})",
        f"vdec_p dec_p 0 {held_mode + 0.5e-3:.6g}",
        f"vdec_m dec_m 0 {held_mode - 0.5e-3:.6g}",
        "xdecide dec_p dec_m clk dec_outp dec_outm dec_valid vdd 0 s2_comp",
        "cdec_p dec_outp 0 2f",
        "cdec_m dec_outm 0 2f",
        "",
        ".control",
        # each noise run leaves its spectrum in one plot and its totals in the next
        "noise v(latch_sense) vlatch_p dec 10 1k 100g",
        "setplot noise1",
        "wrdata latch_noise.txt inoise_spectrum",
        "noise v(comp_sense) vcomp_p dec 10 1k 100g",
        "setplot noise3",
        "wrdata comp_noise.txt inoise_spectrum",
        "tran 5p 6n",
        f"meas tran comp_valid_s when v(dec_valid)={vdd / 2:g} rise=1 td=2n",
        ".endc",
        ".end",
        "",
    ])


def noise_run(corner, top_mode, held_mode, latch_window):
    header, netlist = ngspice.signoff_files()
    folder = ngspice.run_folder()
    text = ngspice.run(noise_deck(header, netlist, corner, top_mode, held_mode), folder, "model_noise")
    (valid,) = ngspice.require(ngspice.values(text), ["comp_valid_s"], "model_noise")
    # A comparator is taken to integrate its noise until it decides, which makes these figures estimates:
    # the latch's window runs from clk_ra to done, the stage-2 comparator's from clk to valid.
    comp_window = valid - 2e-9
    start = RATE / model.SAMPLES
    latch = codes.read_table(folder / "latch_noise.txt", ["density"])
    comp = codes.read_table(folder / "comp_noise.txt", ["density"])
    return (model.integrated_noise(latch["time"], latch["density"], latch_window, start),
            model.integrated_noise(comp["time"], comp["density"], comp_window, start), comp_window)


# LIMITS
def row_limit(name, key):
    """A limit of a project row, for the model's figure at the row's bound."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise ngspice.SimulationError(f"no {key} for the row {name} in {LIMITS}")


# MODEL
def parameters(corner, law, attenuation, latch_noise, comp_noise):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    _, netlist = ngspice.signoff_files()
    text = netlist.read_text()
    units, sampled, rest, size = model.stage1_array(text)
    unit_c = model.mim_capacitance(pdk, size)
    stage2_units, stage2_size = model.dac_side_units(text)
    # The mode offset takes the mode_offset row's bound as its 3 sigma, because only a mismatch run
    # of the whole latch gives it, which is far too long for this bench.
    mode_sigma = row_limit("mode_offset", "max") / 3e3
    return model.Parameters(
        units=units, sampled=frozenset(sampled), rest=rest, unit_capacitance=unit_c,
        unit_sigma=model.mim_matching(pdk) / math.sqrt(size[0] * size[1] * 1e12),
        parasitic=model.parasitic_from_attenuation(units, sampled, unit_c, attenuation),
        vref=corner["vref"], temperature=corner["temp"], law=law,
        comparator_offset_sigma=model.offset_sigma(pdk, model.gate_devices(text, "ra_latch", ["inp", "inm"])),
        mode_offset_sigma=mode_sigma, latch_noise=latch_noise,
        stage2_capacitance=stage2_units * model.mim_capacitance(pdk, stage2_size),
        stage2_offset_sigma=model.offset_sigma(pdk, model.gate_devices(text, "s2_comp", ["inp", "inm"])),
        interp_offset_sigma=model.offset_sigma(
            pdk, model.gate_devices(text, "s2_interp", ["inpa", "inma", "inpb", "inmb"]), pairs=2),
        stage2_noise=comp_noise)


def main():
    corner = ra_bench.corner()

    # TRIM AT 27 C
    code, gains, _ = ra_gain.search_codes(corner, temp=TRIM_TEMP, tag="_model")

    # HELD RESIDUE AT THE CORNER
    residues, runs, top_mode, held_mode = law_run(code, corner)
    held = [c["held"] for c in runs]
    span_x, span_held = residue.window(residues, held, ra_gain.SPAN * ra_bench.LSB1)
    transistor_gain = residue.slope(span_x, span_held)
    attenuation = residue.slope(residues, [c["top"] for c in runs])
    latch_window = float(np.mean([c["t_done"] for c in runs]))

    # NOISE ESTIMATE
    latch_noise, comp_noise, comp_window = noise_run(corner, top_mode, held_mode, latch_window)

    # MODEL
    found = parameters(corner, model.Law.fit([c["top"] for c in runs], held), attenuation, latch_noise, comp_noise)
    model_gain = model.residue_gain(found, span_x)
    figures = model.spectrum_figures(found)
    mode_bound = row_limit("mode_offset", "max") * 1e-3
    gain_bound = row_limit("trim_steps_even", "max") / 200  # half the largest trim step
    bounded = [model.spectrum_figures(replace(found, mode_offset=mode, gain_factor=1 + error))
               for mode in (-mode_bound, mode_bound) for error in (-gain_bound, gain_bound)]

    # seed 1's spectrum, for the datasheet
    bins, power_db = model.spectrum(found, 1)
    np.savetxt(ngspice.run_folder() / "spectrum.txt", np.column_stack([bins * RATE / model.SAMPLES, power_db]),
               header="frequency_hz dbfs", fmt="%.6g")

    ngspice.report({
        "sndr_db": figures["sndr_db"],
        "sfdr_db": figures["sfdr_db"],
        "gain_agreement_pct": model.agreement_pct(model_gain, transistor_gain),
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
        "trim_code": code,
        **{f"trim_gain_code{k}": g for k, g in sorted(gains.items())},
        "sndr_3sigma_db": model.worst(b["sndr_db"] for b in bounded),
        "mode_offset_3sigma_mv": mode_bound * 1e3,
        "trim_residue_bound_pct": gain_bound * 100,
        "attenuation": attenuation,
        "unit_ff": found.unit_capacitance * 1e15,
        "unit_sigma_pct": found.unit_sigma * 100,
        "parasitic_ff": found.parasitic * 1e15,
        "stage1_units": sum(found.units.values()),
        "ktc_stage1_uv": 1e6 * math.sqrt(2 * model.BOLTZMANN * (corner["temp"] + 273.15) / found.total_capacitance()),
        "ktc_stage2_uv": 1e6 * math.sqrt(2 * model.BOLTZMANN * (corner["temp"] + 273.15) / found.stage2_capacitance),
        "latch_offset_sigma_mv": found.comparator_offset_sigma * 1e3,
        "mode_offset_sigma_mv": found.mode_offset_sigma * 1e3,
        "latch_noise_estimate_uv": latch_noise * 1e6,
        "latch_window_ns": latch_window * 1e9,
        "stage2_offset_sigma_mv": found.stage2_offset_sigma * 1e3,
        "interp_offset_sigma_mv": found.interp_offset_sigma * 1e3,
        "stage2_noise_estimate_uv": comp_noise * 1e6,
        "stage2_window_ns": comp_window * 1e9,
        "law_cubic_v_per_v3": found.law.coefficients[0],
        "law_quadratic_v_per_v2": found.law.coefficients[1],
        "law_offset_mv": found.law.coefficients[3] * 1e3,
        "top_common_mode_v": top_mode,
        "held_common_mode_v": held_mode,
    })


if __name__ == "__main__":
    ngspice.run_bench("model", main)

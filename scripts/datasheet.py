"""Plots and the table of rows of the datasheet, from the figures of a sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pemtrix import codes  # noqa: E402
from pemtrix.adc_dc import DC_INPUTS_LSB1  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- rows: written by scripts/datasheet.py -->"
END = "<!-- end of rows -->"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)


class DatasheetError(ValueError):
    pass


# READING
def figures(log):
    """name = value lines that a command bench printed, as numbers."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = {}
    for name, value in FIGURE.findall(log.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    if not found:
        raise DatasheetError(f"{log} holds no figures")
    return found


def bench_runs(spec, bench):
    """Figures of every run of a bench, by the run's folder name (tt, ss_cold_sample_1 ...)."""
    folder = spec / bench
    runs = {path.parent.name: figures(path) for path in sorted(folder.glob("*/command.log"))}
    if not runs:
        raise DatasheetError(f"no run of {bench} in {folder}")
    return runs


def rows(values):
    """(row, where, value, netlist) from a run's values.csv."""
    if not values.is_file():
        raise DatasheetError(f"{values} is missing")
    with open(values) as table:
        found = [(line["row"], line["where"], line["value"], line["netlist"]) for line in csv.DictReader(table)]
    if not found:
        raise DatasheetError(f"{values} holds no rows")
    return found


# PLOTS
def held_residue_plot(spec, path):
    runs = bench_runs(spec, "ra_gain")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        if corner not in runs:
            raise DatasheetError(f"ra_gain has no nominal run at {corner}")
        held = sorted((_residue_of(name), value) for name, value in runs[corner].items() if name.startswith("held_mv_"))
        x, y = zip(*held)
        axes.plot(x, y, marker="o", markersize=3, label=f"{corner}, code {int(runs[corner]['trim_code'])}")
    axes.plot([-0.75, 0.75], [-0.75 * 32 * codes.LSB1 * 1e3, 0.75 * 32 * codes.LSB1 * 1e3], "k:", label="gain 32")
    axes.set_xlabel("residue (LSB1)")
    axes.set_ylabel("held residue (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def _residue_of(name):
    steps = name.removeprefix("held_mv_")
    sign = -1 if steps.startswith("m") else 1
    return sign * int(steps.lstrip("mp")) / 32


def dc_plot(spec, path):
    runs = bench_runs(spec, "adc_dc")
    vin = np.array(DC_INPUTS_LSB1) * codes.LSB1
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    drawn = 0
    for name, found in runs.items():
        if "_sample_" not in name:
            continue
        keys = [f"code{index}" for index in range(len(vin))]
        if any(key not in found for key in keys):
            raise DatasheetError(f"adc_dc {name} printed no code for every input")
        errors = np.array([found[key] for key in keys]) - codes.ideal_code(vin)
        axes.plot(vin * 1e3, errors, marker="o", markersize=3, label=name.replace("_sample_", " s"))
        drawn += 1
    if not drawn:
        raise DatasheetError("adc_dc has no mismatch sample")
    axes.axhspan(-8, 8, color="0.9", zorder=0)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("code less its ideal value (LSB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spectrum_plot(spec, path):
    table = spec / "model" / "tt" / "spectrum.txt"
    if not table.is_file():
        raise DatasheetError(f"{table} is missing")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise DatasheetError(f"{table} is not a spectrum")
    found = figures(spec / "model" / "tt" / "command.log")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    axes.plot(data[1:, 0] / 1e6, data[1:, 1], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB below full scale)")
    axes.set_title(f"model at tt, seed 1; worst of 20 seeds SNDR {found['sndr_db']:.1f} dB", fontsize=8)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# TABLE
def row_table(configurations):
    """Markdown table: every row, its figure at each place it was judged, and the netlist behind it."""
    lines = ["| Configuration | Row | Where | Figure | Netlist |", "|---|---|---|---|---|"]
    for name, values in configurations:
        for row, where, value, netlist in rows(values):
            shown = f"{float(value):.4g}" if value not in ("", None) else "not measured"
            lines.append(f"| {name} | {row} | {where} | {shown} | {netlist or 'none'} |")
    return "\n".join(lines)


def write_table(datasheet, table, run):
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        raise DatasheetError(f"{datasheet} has no markers for the table of rows")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(f"{head}{BEGIN}\n{run}\n\n{table}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="build/signoff of a finished sign-off run")
    parser.add_argument("--run", required=True, help="sentence that names the run")
    parser.add_argument("--doc", type=Path, default=Path(__file__).resolve().parent.parent / "doc")
    args = parser.parse_args(argv)

    spec = args.signoff / "pemtrix" / "spec"
    held_residue_plot(spec, args.doc / "datasheet-held-residue.png")
    dc_plot(spec, args.doc / "datasheet-dc-inputs.png")
    spectrum_plot(spec, args.doc / "datasheet-spectrum.png")
    table = row_table([("pemtrix", spec / "values.csv"), ("ra_core", args.signoff / "ra_core" / "spec" / "values.csv")])
    write_table(args.doc / "datasheet.md", table, args.run)


if __name__ == "__main__":
    main()

"""Residue gain of ra_core: trim search at the corner's temperature, gain at every code, linearity."""

import sys

from pemtrix import ngspice, ra_bench, residue, trim

LSB1 = ra_bench.LSB1

# Residues in LSB1. Each code gets two conversions at plus and minus 0.46 LSB1, whose slope equals
# the least-squares slope over the five-point grid from -0.5 to +0.5 LSB1 for a curve with a cubic
# bow (0.46 squared is that grid's ratio of fourth to second moments). The trimmed code then gets
# the grid itself for the gain and linearity, and the over-range for monotonicity.
CODE_POINTS = [-0.46, 0.46]
SWEEP_POINTS = [0.0, 0.25, -0.25, 0.5, -0.5, 0.625, -0.625, 0.75, -0.75]
SPAN = 0.5


def measure_codes(corner, temp=None, tag=""):
    """Gain at all eight codes from one deck, and the conversions behind each."""
    codes = [code for code in range(8) for _ in CODE_POINTS]
    residues = [p * LSB1 for _ in range(8) for p in CODE_POINTS]
    conversions = ra_bench.run(codes, residues, f"codes{tag}", corner["vdd"], corner["vref"], corner["vicm"], temp,
                               corner["precharge"])
    runs, gains = {}, {}
    points = [p * LSB1 for p in CODE_POINTS]
    for code in range(8):
        runs[code] = conversions[code * len(CODE_POINTS):(code + 1) * len(CODE_POINTS)]
        gains[code] = residue.slope(points, [c["held"] for c in runs[code]])
    return gains, runs


def figures(corner):
    gains, runs = measure_codes(corner)
    code, _ = trim.search(lambda k: gains[k], ra_bench.TARGET)

    sweep = ra_bench.run(code, [p * LSB1 for p in SWEEP_POINTS], "sweep",
                         corner["vdd"], corner["vref"], corner["vicm"], precharge=corner["precharge"])
    points = [p * LSB1 for p in CODE_POINTS + SWEEP_POINTS]
    conversions = runs[code] + sweep
    held = [c["held"] for c in conversions]
    grid = [(p * LSB1, c) for p, c in zip(SWEEP_POINTS, sweep) if abs(p) <= SPAN]
    grid_x = [x for x, _ in grid]
    span_x, span_held = residue.window(points, held, SPAN * LSB1)

    steps = residue.steps_pct([gains[k] for k in range(8)])
    wrong_sign = sum(1 for x, c in zip(points, conversions) if abs(x) >= 0.25 * LSB1 and c["dec"] != (x > 0))
    found = {
        "gain": residue.slope(grid_x, [c["held"] for _, c in grid]),
        "gain_untrimmed": gains[4],
    }
    found.update({f"gain_code{k}": gains[k] for k in range(8)})
    found.update({
        "trim_code": code,
        "gain_trip": residue.slope(grid_x, [c["trip"] for _, c in grid]),
        "gain_hold": residue.slope(grid_x, [c["frozen"] for _, c in grid]),
        "linearity_lsb2": residue.deviation(span_x, span_held) / ra_bench.LSB2,
        "monotonic": residue.monotonic(points, held),
        "trim_step_max_pct": max(steps),
        "trim_step_min_pct": min(steps),
        "sign_errors": wrong_sign,
        "t_done_ns": max(c["t_done"] for c in conversions) * 1e9,
        "t_valid_ns": max(c["t_valid"] for c in conversions) * 1e9,
    })
    return found


def main():
    try:
        ngspice.report(figures(ra_bench.corner()))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"ra_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

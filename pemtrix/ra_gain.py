"""Residue gain of ra_core: trim search at the corner's temperature, gain at every code (at the search's codes alone for a mismatch sample), linearity at nominal."""


import os
from concurrent.futures import ThreadPoolExecutor

from pemtrix import ngspice, ra_bench, residue, trim

LSB1 = ra_bench.LSB1
SPAN = 0.5

# Residues in LSB1. Every code gets the five-point span grid, so each code's gain is a
# least-squares slope over the span and never a two-point slope. The trimmed code then adds the
# small residues and the over-range, giving the printed law its thirteen points.
CODE_POINTS = [-0.5, 0.25, 0.0, -0.25, 0.5]
SWEEP_POINTS = [0.03125, -0.03125, 0.125, -0.125, 0.625, -0.625, 0.75, -0.75]


def held_name(point):
    """Figure name of the held residue at a residue given in LSB1, in steps of 1/32 LSB1."""
    steps = round(point * 32)
    return f"held_mv_{'m' if steps < 0 else 'p' if steps > 0 else ''}{abs(steps)}"


def measure_codes(corner, temp=None, tag=""):
    """Span gain at all eight codes, one deck a code and the decks side by side, and the conversions behind each."""
    points = [p * LSB1 for p in CODE_POINTS]
    with ThreadPoolExecutor(8) as pool:
        futures = {code: pool.submit(ra_bench.run, code, points, f"code{code}{tag}", corner["vdd"], corner["vref"],
                                     corner["vicm"], temp, corner["precharge"]) for code in range(8)}
        runs = {code: future.result() for code, future in futures.items()}
    gains = {code: residue.slope(points, [c["held"] for c in runs[code]]) for code in range(8)}
    return gains, runs


def search_codes(corner, temp=None, tag=""):
    """Span gain at the three codes of the binary trim search alone, one deck a code.

    A mismatch sample is judged on its trimmed gain only, so it needs the codes that the search
    visits and not the eight codes of the trim-step rows, which are judged at the nominal run.
    """
    runs = {}
    points = [p * LSB1 for p in CODE_POINTS]

    def measure(code):
        runs[code] = ra_bench.run(code, points, f"code{code}{tag}", corner["vdd"], corner["vref"], corner["vicm"], temp,
                                  precharge=corner["precharge"])
        return residue.slope(points, [c["held"] for c in runs[code]])

    code, gains = trim.search(measure, ra_bench.TARGET)
    # where no trial reached the target the search ends at code 0, which it never tried
    if code not in gains:
        gains[code] = measure(code)
    return code, gains, runs


def figures(corner, sample=False):
    if sample:
        code, gains, runs = search_codes(corner)
    else:
        gains, runs = measure_codes(corner)
        code, _ = trim.search(lambda k: gains[k], ra_bench.TARGET)

    # A mismatch sample is judged on its trimmed gain alone, which is the five-point span slope of the code
    # that its search keeps, so it takes no sweep. The nominal run adds the small residues and the
    # over-range that the law's rows read.
    extra = [] if sample else SWEEP_POINTS
    sweep = [] if sample else ra_bench.run(code, [p * LSB1 for p in extra], "sweep", corner["vdd"], corner["vref"],
                                           corner["vicm"], precharge=corner["precharge"])
    grid = sorted(zip(CODE_POINTS + extra, runs[code] + sweep), key=lambda pair: pair[0])
    points = [p * LSB1 for p, _ in grid]
    conversions = [c for _, c in grid]
    held = [c["held"] for c in conversions]
    span_x, span_held = residue.window(points, held, SPAN * LSB1)
    _, span_trip = residue.window(points, [c["trip"] for c in conversions], SPAN * LSB1)
    _, span_frozen = residue.window(points, [c["frozen"] for c in conversions], SPAN * LSB1)

    wrong_sign = sum(1 for x, c in zip(points, conversions) if abs(x) >= 0.25 * LSB1 and c["dec"] != (x > 0))
    found = {"gain": residue.slope(span_x, span_held), "gain_untrimmed": gains[4]}
    found.update({f"gain_code{k}": gains[k] for k in sorted(gains)})
    found.update(trim.verdict(code, gains, trim.row_band()))
    if not sample:
        steps = residue.steps_pct([gains[k] for k in range(8)])
        found.update({"trim_step_max_pct": max(steps), "trim_step_min_pct": min(steps)})
    found.update({
        "gain_trip": residue.slope(span_x, span_trip),
        "gain_hold": residue.slope(span_x, span_frozen),
        "linearity_lsb2": residue.deviation(span_x, span_held) / ra_bench.LSB2,
        "monotonic": residue.monotonic(points, held),
        "sign_errors": wrong_sign,
        "t_done_ns": max(c["t_done"] for c in conversions) * 1e9,
        "t_valid_ns": max(c["t_valid"] for c in conversions) * 1e9,
    })
    found.update({held_name(p): c["held"] * 1e3 for p, c in grid})
    return found


def main():
    ngspice.report(figures(ra_bench.corner(), sample=bool(os.environ.get("SIGNOFF_SEED"))))


if __name__ == "__main__":
    ngspice.run_bench("ra_gain", main)

"""Offset of the residue amplifier's latch as a comparator and as an amplifier, at the stage-1 top plates."""

import math

from pemtrix import ngspice, ra_bench, residue

CODE = 4  # the middle trim code

# Every offset is referred to the latch inputs, inp - inm = topm - topp, read in the deck as clk_ra
# rises. The search itself steps the residue at the converter input, which the array attenuates by
# about 0.87 on its way to the top plates.

# COMPARATOR SEARCH
# Binary steps of the input residue after each comparator decision, from 16 mV down to 31 uV,
# which covers plus or minus 32 mV and ends with a bracket of about 27 uV at the top plates.
# After the bench's 4 ns of tracking the top plates keep about 1% of the last conversion's
# difference, so a decision made just after a large step lies off the line of the others. Where
# such a decision is the nearest on one side, the bracket widens to as much as 0.17 mV. BRACKET
# only catches a search that has lost its way.
STEPS = [16e-3 / 2 ** k for k in range(10)]
BRACKET = 0.2e-3

# AMPLIFIER SEARCH
# The search starts from the comparator's threshold. A held residue inside LINEAR moves the input
# by the held residue over GAIN. A larger one moves it by the next of BISECT against its sign,
# because the law flattens far from its crossing and a Newton step there falls short. The fit
# conversions then sit at fixed offsets from the last input. Their order makes the inputs before
# them sum to zero, because a few percent of the last held residue comes back with the opposite
# sign and would otherwise shift the crossing.
BISECT = [32e-3, 16e-3, 8e-3]
GAIN = 45.0
FIT = [2e-3, -2e-3, 0.0]
LINEAR = 0.3  # V of held residue, inside the straight part of the law at tt

# The search node integrates a current over a 1 ns window into 1 nF, so 1 A moves it by 1 V.
WINDOW = 1e-9
COMPARE_UPDATE = ra_bench.COMPARE_READ + 0.1e-9  # after dec is read, before clk_ra falls
AMPLIFY_UPDATE = ra_bench.AMP_FALL + 0.1e-9  # after amp falls, while the DACs still hold the residue


def modes():
    return [False] * (len(STEPS) + 1) + [True] * (len(BISECT) + len(FIT))


def _window(points, t0, size):
    edge = ra_bench.EDGE
    points += [(t0, 0.0), (t0 + edge, size), (t0 + WINDOW, size), (t0 + WINDOW + edge, 0.0)]


def search_lines(vdd, clk_rise):
    """The search node and the current that moves it after each conversion."""
    times, _ = ra_bench.starts(modes())
    step, newton, bisect = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for t0, size in zip(times, STEPS):
        _window(step, t0 + COMPARE_UPDATE, size)
    first = len(STEPS) + 1
    for t0, size in zip(times[first:], BISECT):
        _window(newton, t0 + AMPLIFY_UPDATE, 1 / GAIN)
        _window(bisect, t0 + AMPLIFY_UPDATE, size)
    held = "(v(outp_a)-v(outm_a))"
    lines = [
        "csearch search 0 1n",
        f"vstep step 0 {ra_bench._pwl(step)}",
        f"vnewton newton 0 {ra_bench._pwl(newton)}",
        f"vbisect bisect 0 {ra_bench._pwl(bisect)}",
        # a high decision or a positive held residue means the input is above the threshold
        f"bsearch 0 search i=v(step)*(v(dec) > {vdd / 2:g} ? -1 : 1)"
        f" + (abs{held} > {LINEAR:g} ? -v(bisect)*sgn{held} : -v(newton)*{held})",
    ]
    for k, t0 in enumerate(times):
        lines.append(f".meas tran search_{k} find v(search) at={t0 + clk_rise:.6g}")
    return lines


def residues():
    return [0.0] * (len(STEPS) + 1 + len(BISECT)) + FIT


# MEASUREMENT
def threshold(tops, decisions, limit=BRACKET):
    """Input at which the decision flips, and the width of the bracket around it.

    The threshold is the midpoint between the highest input decided low and the lowest decided
    high. A bracket wider than the limit, or decisions that overlap by more, raise.
    """
    tops = [float(t) for t in tops]
    if len(tops) != len(decisions) or not tops:
        raise ValueError("threshold needs one decision for each input")
    if not all(math.isfinite(t) for t in tops):
        raise ValueError("threshold inputs must be finite")
    low = [t for t, d in zip(tops, decisions) if not d]
    high = [t for t, d in zip(tops, decisions) if d]
    if not low or not high:
        raise ValueError(f"every decision was {'high' if high else 'low'} from {min(tops) * 1e3:.3f} to "
                         f"{max(tops) * 1e3:.3f} mV, so the threshold lies outside the search")
    below, above = max(low), min(high)
    width = abs(above - below)
    if width > limit:
        what = "overlap" if above < below else "bracket"
        raise ValueError(f"decisions {what} by {width * 1e3:.4f} mV, more than the {limit * 1e3:.4f} mV limit")
    return (below + above) / 2, width


def crossing(tops, held, linear=LINEAR):
    """Input at which the held residue crosses zero, from a line through the points, and its slope."""
    slope, intercept = residue.line(tops, held)
    inputs = [float(t) for t in tops]
    largest = max(abs(float(h)) for h in held)
    if largest > linear:
        raise ValueError(f"held residue {largest:.3f} V is beyond the {linear:g} V of the straight law")
    if slope <= 0:
        raise ValueError(f"held residue falls with the input (slope {slope:.3g})")
    zero = -intercept / slope
    if not min(inputs) <= zero <= max(inputs):
        raise ValueError(f"held residue crosses zero at {zero * 1e3:.3f} mV, outside the fit points "
                         f"{min(inputs) * 1e3:.3f} to {max(inputs) * 1e3:.3f} mV")
    return zero, slope


def read(text, vdd, clk_rise):
    """Conversions from the printed values, each with the input residue it converted."""
    found = ngspice.values(text)
    amplify = modes()
    conversions = ra_bench.conversions(found, len(amplify), vdd, clk_rise, amplify)
    searched = ngspice.require(found, [f"search_{k}" for k in range(len(amplify))], "search")
    for conversion, offset, value in zip(conversions, residues(), searched):
        conversion["input"] = offset + value
    return conversions


def figures(corner):
    vdd, clk_rise = corner["vdd"], ra_bench.AMP_RISE + corner["precharge"]
    amplify = modes()
    text = ngspice.run(ra_bench.deck(CODE, residues(), vdd, corner["vref"], corner["vicm"], precharge=corner["precharge"],
                                     amplify=amplify, search=search_lines(vdd, clk_rise)),
                       ngspice.run_folder(), "mode_offset")
    conversions = read(text, vdd, clk_rise)
    compared = [c for c, a in zip(conversions, amplify) if not a]
    fitted = conversions[-len(FIT):]

    comparator, bracket = threshold([c["top"] for c in compared], [c["dec"] for c in compared])
    amplifier, gain = crossing([c["top"] for c in fitted], [c["held"] for c in fitted])
    return {
        "offset_comparator_mv": comparator * 1e3,
        "offset_amplifier_mv": amplifier * 1e3,
        "difference_mv": (amplifier - comparator) * 1e3,
        "bracket_mv": bracket * 1e3,
        "gain_top": gain,
        # the first decision follows the power-up and lies off the line of the others
        "attenuation": residue.slope([c["input"] for c in compared[1:]], [c["top"] for c in compared[1:]]),
        "t_valid_compare_ns": max(c["t_valid"] for c in compared) * 1e9,
    }


def main():
    ngspice.report(figures(ra_bench.corner()))


if __name__ == "__main__":
    ngspice.run_bench("mode_offset", main)

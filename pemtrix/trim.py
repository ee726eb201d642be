"""Trim search of the timer: binary by block runs, or a walk by conversions."""

import math
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pemtrix.limits.toml"
ROW = "residue_gain_trimmed"
CODES = 8


def search(measure, target, bits=3):
    """Code whose gain is nearest the target, from one measurement a bit.

    measure(code) returns the gain at that code, and the gain must fall as the code rises.
    Returns the code and a dict of every gain measured on the way.
    """
    if bits < 1:
        raise ValueError("the search needs at least one bit")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"target gain {target!r} is not a positive number")
    measured = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        gain = measure(trial)
        if not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise ValueError(f"code {trial} measured {gain!r}, not a gain")
        measured[trial] = float(gain)
        if gain >= target:
            code = trial

    # The loop leaves the highest code still at or above the target. Its upper neighbour was
    # measured on the way whenever the last trial was refused, so take the nearer of the two.
    above = code + 1
    if code in measured and above in measured:
        if abs(measured[above] - target) < abs(measured[code] - target):
            code = above
    return code, measured


def _nearest(measured, target):
    return min(measured, key=lambda code: abs(math.log(measured[code] / target)))


def walk(measure, target, start=4, step=0.05, limit=3, codes=8):
    """Code whose gain is nearest the target, predicted from the gain at start and the step a code.

    Each further measurement is at the code that the gains so far predict, until a prediction repeats
    a code or limit measurements have been made. With two codes measured, their own step replaces
    the nominal one. Returns the code and every gain measured.
    """
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"target gain {target!r} is not a positive number")
    if not 0 < step < 1 or limit < 1 or not 0 <= start < codes:
        raise ValueError("the walk needs a step between 0 and 1, a limit of at least 1 and a start code in range")
    measured = {}

    def take(code):
        gain = measure(code)
        if not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise ValueError(f"code {code} measured {gain!r}, not a gain")
        measured[code] = float(gain)

    take(start)
    while len(measured) < limit:
        code = _nearest(measured, target)
        fall = -math.log(1 - step)
        if len(measured) >= 2:
            low, high = min(measured), max(measured)
            seen = math.log(measured[low] / measured[high]) / (high - low)
            # a gain that rose with the code is noise, so the nominal step stays
            if seen > 0.2 * fall:
                fall = seen
        trial = code + round(math.log(measured[code] / target) / fall)
        trial = min(max(trial, 0), codes - 1)
        if trial in measured:
            break
        take(trial)
    return _nearest(measured, target), measured


# CHOICE
def row_band(path=LIMITS, row=ROW):
    """Lowest and highest gain that the trimmed-gain row of the specification takes."""
    with open(path, "rb") as limits:
        spec = tomllib.load(limits)
    for entry in spec.get("spec", []):
        if entry.get("name") == row:
            return float(entry["min"]), float(entry["max"])
    raise ValueError(f"{path} has no row {row}")


def verdict(code, gains, band, codes=CODES):
    """Figures of the chosen code, with a message on stderr where its gain misses the row.

    The gain falls as the code rises, so a miss at code 0 from below or at the top code from above means
    that no code reaches the row.
    """
    low, high = band
    if code not in gains:
        raise ValueError(f"code {code} was chosen but never measured")
    gain = gains[code]
    inside = low <= gain <= high
    if not inside:
        edge = (gain < low and code == 0) or (gain > high and code == codes - 1)
        reach = "no code reaches the row" if edge else "the nearest code tried misses the row"
        print(f"trim: code {code} gives {gain:.4g}, outside {low:g} to {high:g}; {reach}", file=sys.stderr)
    return {"trim_code": code, "trim_gain": gain, "trim_in_row": int(inside)}

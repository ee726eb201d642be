"""Binary search of the timer trim code."""

import math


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

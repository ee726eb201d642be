"""Behavioural model of the half-size replicas' twelve-fire null over many power-ups, from the measured figures."""

import csv
import random
import statistics
import sys

from replica_half import GROUPS, RUN, VOTES

# NOMINAL WEIGHTS
# differential gate step of each group at +1, mV, from `replica_half.py weights`; one actuator for both
WEIGHTS = {
    ("replica_half", "tt"): [136.503, 68.252, 31.024, 18.614, 12.409, 6.205, 3.122, 1.784, 0.892, 0.446],
    ("replica_half", "ss_cold"): [122.148, 61.1, 27.773, 16.664, 11.109, 5.555, 2.81, 1.606, 0.803, 0.401],
    ("replica_half", "ff_hot"): [151.127, 75.563, 34.347, 20.608, 13.739, 6.869, 3.434, 1.962, 0.981, 0.491],
    ("replica_half_wide", "tt"): [136.503, 68.252, 31.024, 18.614, 12.409, 6.205, 3.122, 1.784, 0.892, 0.446],
    ("replica_half_wide", "ss_cold"): [122.148, 61.1, 27.773, 16.664, 11.109, 5.555, 2.81, 1.606, 0.803, 0.401],
    ("replica_half_wide", "ff_hot"): [151.127, 75.563, 34.347, 20.608, 13.739, 6.869, 3.434, 1.962, 0.981, 0.491],
}

# NOISE
# replica_half.py noise, mV: above 1 MHz a fire, 1 kHz to 1 MHz a power-up
NOISE = {
    ("replica_half", "tt"): (0.474, 0.214),
    ("replica_half", "ss_cold"): (1.071, 0.632),
    ("replica_half", "ff_hot"): (0.284, 0.093),
    ("replica_half_wide", "tt"): (0.240, 0.078),
    ("replica_half_wide", "ss_cold"): (0.437, 0.187),
    ("replica_half_wide", "ff_hot"): (0.204, 0.059),
}
POWER_UPS = 400


def null(offset, weights, noise, rng, drift):
    value = 0.0
    for weight in weights[:-1]:
        decision = 1 if value - offset + drift + rng.gauss(0.0, noise) > 0 else -1
        value -= decision * weight
    votes = sum(1 if value - offset + drift + rng.gauss(0.0, noise) > 0 else -1 for _ in range(VOTES))
    value -= (1 if votes > 0 else -1) * weights[-1]
    return value - offset


def hold_offsets(replica, corner):
    """Offset at code 0 with the gates on their hold nodes: the residual plus the found code's nominal weights."""
    weights = WEIGHTS[(replica, corner)]
    found = []
    with open(RUN / f"replica_half_null_{corner}.csv") as handle:
        for row in csv.DictReader(handle):
            if row["replica"] == replica:
                code = [int(state) for state in row["code"].split()]
                found.append(float(row["residual_mv"]) + sum(c * w for c, w in zip(code, weights)))
    return found


def main():
    print("| Replica | Corner | Hold-node offset mean, sigma (mV) | Residual sigma over dies and power-ups (mV) "
          "| Spread between power-ups, rms (mV) | Worst (mV) |")
    print("|---|---|---|---|---|---|")
    for (replica, corner), weights in WEIGHTS.items():
        try:
            offsets = hold_offsets(replica, corner)
        except FileNotFoundError:
            continue
        white, slow = NOISE[(replica, corner)]
        rng = random.Random(7)
        everything, spreads = [], []
        for offset in offsets:
            runs = [null(offset, weights, white, rng, rng.gauss(0.0, slow)) for _ in range(POWER_UPS)]
            everything += runs
            spreads.append(statistics.pstdev(runs))
        spread = (sum(s * s for s in spreads) / len(spreads)) ** 0.5
        print(f"| {replica} | {corner} | {statistics.mean(offsets):.2f}, {statistics.stdev(offsets):.2f} "
              f"| {statistics.pstdev(everything):.3f} | {spread:.3f} | {max(everything, key=abs):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Behavioural model of the null search over many power-ups, with the actuator's measured weights."""

import csv
import random
import statistics
import sys

from null_search import GROUPS, RUN

# NOMINAL WEIGHTS
# differential gate step of each group at +1, mV, from `null_search.py --weights`
WEIGHTS = {
    "tt": [119.515, 62.903, 31.452, 18.871, 12.581, 6.290, 3.165, 1.808, 0.904, 0.452],
    "ss_cold": [106.939, 56.289, 28.145, 16.887, 11.258, 5.629, 2.847, 1.627, 0.814, 0.407],
    "ff_hot": [132.381, 69.674, 34.837, 20.902, 13.935, 6.967, 3.483, 1.990, 0.995, 0.498],
}
# input-referred decision noise from replica_noise.py, mV: above 1 MHz a fire, below it a power-up
NOISE = {"tt": (0.533, 0.244), "ss_cold": (1.217, 0.740), "ff_hot": (0.346, 0.117)}
POWER_UPS = 400


def one_fire_a_group(offset, weights, noise, rng, drift):
    value = 0.0
    for weight in weights:
        decision = 1 if value - offset + drift + rng.gauss(0.0, noise) > 0 else -1
        value -= decision * weight
    return value - offset


def voted_last(offset, weights, noise, rng, drift):
    """Nine groups one fire each would leave no fire to vote with, so the last two groups share a two-fire vote."""
    value = 0.0
    for weight in weights[:-2]:
        decision = 1 if value - offset + drift + rng.gauss(0.0, noise) > 0 else -1
        value -= decision * weight
    votes = sum(1 if value - offset + drift + rng.gauss(0.0, noise) > 0 else -1 for _ in range(2))
    if votes:
        value -= (1 if votes > 0 else -1) * weights[-2]
    return value - offset


def main():
    offsets = {}
    with open(RUN / "replica_offset.csv") as handle:
        for row in csv.DictReader(handle):
            offsets.setdefault(row["corner"], []).append(float(row["offset_mv"]))
    print("| Corner | Schedule | Residual sigma over dies and power-ups (mV) | Spread between power-ups of one die, rms (mV) | Worst die, worst power-up (mV) |")
    print("|---|---|---|---|---|")
    for corner, weights in WEIGHTS.items():
        white, flicker = NOISE[corner]
        for name, search in (("one fire a group", one_fire_a_group), ("two-fire vote on the last step", voted_last)):
            rng = random.Random(7)
            everything, spreads, worst = [], [], 0.0
            for offset in offsets[corner]:
                runs = [search(offset, weights, white, rng, rng.gauss(0.0, flicker)) for _ in range(POWER_UPS)]
                everything += runs
                spreads.append(statistics.pstdev(runs))
                worst = max(worst, max(abs(r) for r in runs))
            spread = (sum(s * s for s in spreads) / len(spreads)) ** 0.5
            print(f"| {corner} | {name} | {statistics.pstdev(everything):.3f} | {spread:.3f} | {worst:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

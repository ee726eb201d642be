"""Figures of finished scratch runs from their logs: held, trip and frozen slopes, done and valid times."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pemtrix import ngspice, ra_bench, residue  # noqa: E402
from timer_runs import PRECHARGE, POINTS  # noqa: E402


def figures(folder):
    corner, code = folder.name.rsplit("_c", 1)
    found = ngspice.values((folder / "deck.log").read_text())
    times, _ = ra_bench.starts([True] * len(POINTS))
    fire = [t0 + ra_bench.AMP_RISE + PRECHARGE[corner] for t0 in times]
    x = [p * ra_bench.LSB1 for p in POINTS]

    def slope(name):
        return residue.slope(x, [found[f"{name}_p_{k}"] - found[f"{name}_m_{k}"] for k in range(len(POINTS))])

    held, trip, frozen = slope("held"), slope("trip"), slope("frozen")
    t_done = max(found[f"tdone_{k}"] - f for k, f in enumerate(fire)) * 1e9
    t_valid = max(found[f"tvalid_{k}"] - f for k, f in enumerate(fire)) * 1e9
    return corner, int(code), held, trip, frozen, t_done, t_valid


def main(tags):
    for tag in tags:
        for folder in sorted((Path(__file__).resolve().parents[2] / "build" / "study" / "replica_timer" / tag).iterdir()):
            try:
                c, k, held, trip, frozen, td, tv = figures(folder)
            except (KeyError, ValueError, FileNotFoundError) as error:
                print(f"{tag:4s} {folder.name}: {error}")
                continue
            print(f"{tag:4s} {c:8s} code {k}  held {held:6.2f}  trip {trip:6.2f}  frozen {frozen:6.2f}  "
                  f"held/trip {held / trip:5.3f}  t_done {td:5.2f}  t_valid {tv:5.2f} ns")


if __name__ == "__main__":
    main(sys.argv[1:])

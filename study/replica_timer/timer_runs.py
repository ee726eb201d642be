"""Scratch runs of ra_core on the ra_bench deck: gain at a few codes and corners, two ngspice at a time."""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pemtrix import ngspice, ra_bench, residue  # noqa: E402

PDK = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice"
MODELS = f"{PDK}/models"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
    f"osdi {PDK}/osdi/{model}.osdi\n" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
CELLS = ["ra_bias", "ra_latch", "ra_timer", "s2_sample", "ra_decision", "ra_core", "s1_dac", "s2_dac", "s2_comp",
         "s2_interp", "vref_decap", "async_clock"]
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ff_hot": ("ff", "bcs", 1.32, 70),
    "tt_lo": ("tt", "typ", 1.08, 27),
    "tt_hi": ("tt", "typ", 1.32, 27),
    "ss_hot": ("ss", "wcs", 1.08, 70),
    "ff_cold": ("ff", "bcs", 1.32, 0),
    "ff_lo": ("ff", "bcs", 1.08, 70),
}
PRECHARGE = {"tt": 2.0e-9, "ss_cold": 2.9e-9, "ff_hot": 2.0e-9, "tt_lo": 2.5e-9, "tt_hi": 2.0e-9,
             "ss_hot": 2.9e-9, "ff_cold": 2.0e-9, "ff_lo": 2.0e-9}
POINTS = [-0.25, 0.0, 0.25]
LOCK = threading.Lock()


def header(folder, corner):
    process, passive, vdd, temp = CORNERS[corner]
    text = "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4 trtol=15",
        f".temp {temp}",
        f".param vdd={vdd}", ".param vref=0.9", ".param vicm=0.45", ""])
    path = folder / "header.spice"
    path.write_text(text)
    return path


def netlist(folder, cells_dir):
    text = "".join(f"* {name}\n" + (Path(cells_dir) / f"{name}.sp").read_text() + "\n" for name in CELLS)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def run_one(corner, code, tag, cells_dir, saves, points, vref=False):
    folder = ROOT / "build" / "study" / "replica_timer" / tag / f"{corner}_c{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    vdd = CORNERS[corner][2]
    residues = [p * ra_bench.LSB1 for p in points]
    with LOCK:
        os.environ["SIGNOFF_HEADER"] = str(header(folder, corner))
        os.environ["SIGNOFF_NETLIST"] = str(netlist(folder, cells_dir))
        text = ra_bench.deck(code, residues, vdd, 0.9, 0.45, None, PRECHARGE[corner])
    if vref:
        # variants whose core takes the stage-1 reference
        text = text.replace(" done vdd 0 ra_core", " done vdd 0 vref ra_core")
    if saves:
        text = text.replace(".tran", f".save {saves}\n.tran", 1).replace("\n.end\n", "\n.control\nrun\nwrite wave.raw\n.endc\n.end\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"],
                          cwd=folder, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    found = ngspice.values(log)
    times, _ = ra_bench.starts([True] * len(points))
    clk_rise = ra_bench.AMP_RISE + PRECHARGE[corner]
    held, tdone, trip = [], [], []
    for k, t0 in enumerate(times):
        fire = t0 + clk_rise
        held.append(found.get(f"held_p_{k}", float("nan")) - found.get(f"held_m_{k}", float("nan")))
        tdone.append((found.get(f"tdone_{k}", float("nan")) - fire) * 1e9)
        trip.append(found.get(f"trip_p_{k}", float("nan")) - found.get(f"trip_m_{k}", float("nan")))
    try:
        gain = residue.slope(residues, held)
        gain_trip = residue.slope(residues, trip)
        lin = residue.deviation(residues, held) / ra_bench.LSB2
    except ValueError:
        gain = gain_trip = lin = float("nan")
    bad = ngspice.fatal_lines(log)
    return {"corner": corner, "code": code, "gain": gain, "gain_trip": gain_trip, "lin": lin,
            "t_done": max(tdone), "held": held, "error": bad[0] if bad else ""}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tag")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--codes", default="0,7")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--save", default="")
    parser.add_argument("--points", default=",".join(str(p) for p in POINTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--vref", action="store_true")
    args = parser.parse_args()
    jobs = [(c, int(k)) for c in args.corners.split(",") for k in args.codes.split(",")]
    points = [float(p) for p in args.points.split(",")]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], args.tag, args.cells, args.save, points, args.vref), jobs))
    for r in results:
        print(f"{r['corner']:8s} code {r['code']}  gain {r['gain']:7.2f}  trip {r['gain_trip']:7.2f}  "
              f"lin {r['lin']:5.2f}  t_done {r['t_done']:6.2f} ns  held {' '.join(f'{h*1e3:7.1f}' for h in r['held'])} "
              f"{r['error']}")


if __name__ == "__main__":
    main()

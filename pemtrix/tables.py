"""gm/ID and gate-delay tables of the kit's sg13_lv devices, simulated in ngspice."""

import csv
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from .ngspice import SimulationError, run

MODELS = "{root}/ihp-sg13g2/libs.tech/ngspice/models"
PROCESS = {"tt": ("mos_tt", 1.2), "ss": ("mos_ss", 1.08), "ff": ("mos_ff", 1.32)}
TEMPERATURES = (0, 27, 70)
LENGTHS = ("0.13u", "0.2u", "0.5u", "1u")
STEP = 0.01


def prepare(folder):
    """A run folder with the kit's start-up file, so that ngspice loads the device models."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not source.is_file():
        raise SimulationError(f"no ngspice start-up file at {source}")
    shutil.copy(source, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    os.environ.setdefault("PDK_ROOT", root)
    os.environ["PDK"] = "ihp-sg13g2"
    return MODELS.format(root=root)


def sweep_deck(models, section, device, length, vdd, temp):
    sign = -1 if device == "pmos" else 1
    return f"""gm/ID sweep
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {sign * vdd / 2}
vg g 0 0
XM1 d g 0 0 sg13_lv_{device} w=1u l={length} ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.dc vg 0 {sign * vdd} {sign * STEP}
.control
run
let id = abs(i(vd))
print v(g) id > sweep.txt
.endc
.end
"""


def delay_deck(models, section, vdd, temp):
    return f"""inverter fan-out-of-4 delay
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
.subckt inv a y vdd
XN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
.ends
vs vdd 0 {vdd}
vi in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
x1 in a vdd inv
x2 a b vdd inv
x3 b y1 vdd inv
x4 b y2 vdd inv
x5 b y3 vdd inv
x6 b y4 vdd inv
.tran 2p 5n
.meas tran tphl trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
.meas tran tplh trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
.end
"""


def read_sweep(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            rows.append((abs(float(words[-2])), float(words[-1])))
    if len(rows) < 10:
        raise SimulationError(f"{path}: too few points")
    return np.array(rows)


def gm_over_id(vgs, current):
    """gm/ID by central differences; the ends take one-sided differences."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.shape != current.shape or len(vgs) < 3 or np.any(current <= 0):
        raise ValueError("gm/ID needs at least three points of positive current")
    return np.gradient(current, vgs) / current


def main(out=Path("build/tables")):
    models = prepare(out)
    with open(out / "gmid.csv", "w", newline="") as gmid, open(out / "delay.csv", "w", newline="") as delay:
        table = csv.writer(gmid)
        table.writerow(["device", "process", "vdd", "temp", "l", "vgs", "id_per_um", "gm_id"])
        gates = csv.writer(delay)
        gates.writerow(["process", "vdd", "temp", "fo4_ps"])
        for process, (section, vdd) in PROCESS.items():
            for temp in TEMPERATURES:
                for device in ("nmos", "pmos"):
                    for length in LENGTHS:
                        run(sweep_deck(models, section, device, length, vdd, temp), out, "sweep")
                        points = read_sweep(out / "sweep.txt")
                        ratio = gm_over_id(points[:, 0], np.maximum(points[:, 1], 1e-18))
                        for (vgs, current), value in zip(points, ratio):
                            table.writerow([device, process, vdd, temp, length, f"{vgs:.3f}", f"{current:.4e}", f"{value:.3f}"])
                text = run(delay_deck(models, section, vdd, temp), out, "delay")
                found = {line.split("=")[0].strip(): line.split("=")[1].split()[0] for line in text.splitlines()
                         if line.strip().startswith(("tphl", "tplh")) and "=" in line}
                if len(found) != 2:
                    raise SimulationError("delay deck: no tphl or tplh")
                fo4 = (float(found["tphl"]) + float(found["tplh"])) / 2
                gates.writerow([process, vdd, temp, f"{fo4 * 1e12:.1f}"])
    print(f"tables written to {out}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/tables"))
    except SimulationError as error:
        sys.exit(f"tables: {error}")

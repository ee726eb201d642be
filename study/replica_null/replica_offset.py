"""Offset of the study replica as an amplifier, by a bisection over fires inside one deck a sample."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUN = ROOT / "build" / "study" / "replica_null"
RUN.mkdir(parents=True, exist_ok=True)
MODELS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ROOT / "cells"
OSDI = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/osdi"
(RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
    f"osdi {OSDI}/{model}.osdi\n" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))

# CORNERS
# name: process, res/cap/hbt, diode, vdd, temp
CORNERS = {
    "tt": ("tt", "typ", "tt", 1.2, 27),
    "ss_cold": ("ss", "wcs", "ss", 1.08, 0),
    "ff_hot": ("ff", "bcs", "ff", 1.32, 70),
}
COMMON_MODE = 0.877  # stage-1 top plates at the amplifying fire, ra_temp tt log
FIRE = 2e-9
WINDOW = 35e-9
STEPS = 13
SPAN = 0.3


def header(corner, seed):
    """Model lines as signoff writes them for one mismatch sample; seed 0 is the nominal die."""
    process, passive, diode, vdd, temp = CORNERS[corner]
    tag = "_mismatch" if seed else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tag}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tag}",
        f".lib {MODELS}/cornerRES.lib res_{passive}{tag}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}{tag}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}{tag}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".option {f'seed={seed} ' if seed else ''}method=gear reltol=1e-4 trtol=15",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines


def bias_lines():
    """ra_bias with the latch's tail gate and decoupling on bias, so the master sees its real load."""
    return [
        f".include {CELLS / 'ra_bias.sp'}",
        "xbias bias vdd 0 ra_bias",
        "XMlatch_tail latch_tail bias 0 0 sg13_lv_nmos w=20u l=0.25u ng=4",
        "XClatch_bias bias 0 cap_cmim w=6u l=6u",
    ]


def deck(corner, seed):
    vdd = CORNERS[corner][3]
    lines = [f"replica offset, {corner}, seed {seed}", *header(corner, seed),
             f".include {HERE / 'replica_null.sp'}", "",
             "* SUPPLY AND BIAS", "vsup vdd 0 {vdd}", *bias_lines(), "",
             "* GATES", f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0",
             "egp gp_src cm vin 0 0.5", "egm gm_src cm vin 0 -0.5",
             "rgp gp_src gp 100", "rgm gm_src gm 100", "",
             "* REPLICA", "xreplica gp gm clk vdd bias fp fm split vdd 0 replica_study", "",
             "* FIRE", f"vclk clk 0 pwl(0 0 {FIRE:g} 0 {FIRE + 100e-12:g} {vdd})", "",
             ".control", "set num_threads=1", "save v(fp) v(fm)",
             f"let low = {-SPAN}", f"let high = {SPAN}", "let step = 0",
             f"while step lt {STEPS}",
             "  let mid = (low + high) / 2",
             "  alter vin dc = $&mid",
             f"  tran 20p {FIRE + WINDOW:g}",
             "  let last = length(time) - 1",
             "  let split = v(fp)[last] - v(fm)[last]",
             "  echo \"fire $&step $&mid $&split\"",
             "  if split gt 0",
             "    let high = mid",
             "  else",
             "    let low = mid",
             "  end",
             "  destroy $curplot",
             "  let step = step + 1",
             "end",
             "let offset_mv = 1000 * (low + high) / 2",
             "echo \"offset_mv = $&offset_mv\"",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, seed):
    name = f"offset_{corner}_{seed}"
    path = RUN / f"{name}.sp"
    path.write_text(deck(corner, seed))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(text)
    found = re.search(r"offset_mv = (\S+)", text)
    if done.returncode or not found or re.search(r"(?i)timestep too small|error", text):
        raise RuntimeError(f"{name}: no offset, see {name}.log")
    fires = [line.split()[1:] for line in text.splitlines() if line.startswith("fire ")]
    smallest = min(abs(float(f[2])) for f in fires)
    return corner, seed, float(found[1]), smallest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(RUN / "replica_offset.csv"))
    args = parser.parse_args()
    jobs = [(c, s) for c in args.corners for s in range(0 if args.samples == 0 else 1, args.samples + 1)]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "offset_mv", "smallest_split_v"])
        writer.writerows(results)
    for corner in args.corners:
        values = [r[2] for r in results if r[0] == corner]
        mean = sum(values) / len(values)
        sigma = (sum((v - mean) ** 2 for v in values) / max(len(values) - 1, 1)) ** 0.5
        print(f"{corner}: n={len(values)} mean={mean:.2f} mV sigma={sigma:.2f} mV "
              f"min={min(values):.2f} max={max(values):.2f}")


if __name__ == "__main__":
    sys.exit(main())

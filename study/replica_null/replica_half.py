"""Half-size study replicas: offset with driven gates, noise estimate, and the power-up null on hold nodes."""

import argparse
import csv
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import null_search
from null_search import EDGE, FIRE, OPEN, STEP, WINDOW
from replica_offset import CORNERS, COMMON_MODE, HERE, RUN as SINGLE_RUN, bias_lines, header

RUN = SINGLE_RUN.parent / "replica_null_half"
DECK = HERE / "replica_null_half.sp"
REPLICAS = ["replica_half", "replica_half_wide"]
GROUPS = ["c22", "c11", "c5", "c3", "c2", "c1", "f7", "f4", "f2", "f1"]
HOLD = {"replica_half": "21.65u", "replica_half_wide": "21.65u"}  # hold MIM side a replica, sets the null's range

# DRIVEN-GATE OFFSET
SPAN = 0.3
STEPS = 13

# NOISE ESTIMATE
DROPS = [0.05, 0.1, 0.15, 0.2, 0.25]

# NULL
RESIDUAL_SPAN = 0.006
RESIDUAL_STEPS = 8
VOTES = 3  # fires in the majority on the last group when --fires 12


def driven_deck(replica, corner, seed):
    vdd = CORNERS[corner][3]
    return "\n".join([
        f"{replica} offset, {corner}, seed {seed}", *header(corner, seed), f".include {DECK}", "",
        "* SUPPLY AND BIAS", "vsup vdd 0 {vdd}", *bias_lines(), "",
        "* GATES", f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0",
        "egp gp_src cm vin 0 0.5", "egm gm_src cm vin 0 -0.5", "rgp gp_src gp 100", "rgm gm_src gm 100", "",
        f"xreplica gp gm clk vdd bias fp fm split vdd 0 {replica}", "",
        f"vclk clk 0 pwl(0 0 2n 0 2.1n {vdd})", "",
        ".control", "set num_threads=1", "save v(fp) v(fm)",
        f"let low = {-SPAN}", f"let high = {SPAN}", "let step = 0",
        f"while step lt {STEPS}",
        "  let mid = (low + high) / 2", "  alter vin dc = $&mid", "  tran 20p 37n",
        "  let last = length(time) - 1", "  let split = v(fp)[last] - v(fm)[last]",
        "  if split gt 0", "    let high = mid", "  else", "    let low = mid", "  end",
        "  destroy $curplot", "  let step = step + 1", "end",
        "let offset_mv = 1000 * (low + high) / 2", "echo \"offset_mv = $&offset_mv\"",
        ".endc", ".end", ""])


def ngspice(name, text, timeout=1800):
    (RUN / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?i)timestep too small|\berror\b", log):
        raise RuntimeError(f"{name}: failed, see {name}.log")
    return log


def driven_offset(replica, corner, seed):
    log = ngspice(f"offset_{replica}_{corner}_{seed}", driven_deck(replica, corner, seed))
    return replica, corner, seed, float(re.search(r"offset_mv = (\S+)", log)[1])


def noise_deck(replica, corner, drop):
    return "\n".join([
        f"{replica} noise, {corner}, drop {drop}", *header(corner, 0), f".include {DECK}",
        "vsup vdd 0 {vdd}", *bias_lines(),
        f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0 ac 1",
        "egp gp_src cm vin 0 0.5", "egm gm_src cm vin 0 -0.5", "rgp gp_src gp 100", "rgm gm_src gm 100",
        f"xreplica gp gm vdd vdd bias fp fm split vdd 0 {replica}",
        f"vfp fp 0 {{vdd-{drop}}}", f"vfm fm 0 {{vdd-{drop}}}",
        "bdiff diff 0 v=(i(vfp)-i(vfm))*1e4",
        ".control", "set num_threads=1", "noise v(diff) vin dec 20 1e3 1e11", "setplot noise1",
        f"wrdata noise_{replica}_{corner}_{drop}.txt inoise_spectrum onoise_spectrum", ".endc", ".end", ""])


def window_deck(replica, corner, drop):
    vdd = CORNERS[corner][3]
    return "\n".join([
        f"{replica} integration window, {corner}", *header(corner, 0), f".include {DECK}",
        "vsup vdd 0 {vdd}", *bias_lines(),
        f"vcm cm 0 {COMMON_MODE}", "rgp cm gp 100", "rgm cm gm 100",
        f"xreplica gp gm clk vdd bias fp fm split vdd 0 {replica}",
        f"vclk clk 0 pwl(0 0 2n 0 2.1n {vdd})",
        f".meas tran t_drop when v(fp)={vdd - drop} fall=1",
        ".control", "set num_threads=1", "tran 5p 12n", ".endc", ".end", ""])


def noise(replica, corner):
    """Same weighting as replica_noise.py: current over gm averaged over the drops, sinc squared of the window."""
    spectra = []
    for drop in DROPS:
        ngspice(f"noise_{replica}_{corner}_{drop}", noise_deck(replica, corner, drop))
        rows = [line.split() for line in (RUN / f"noise_{replica}_{corner}_{drop}.txt").read_text().splitlines()]
        spectra.append([(float(r[0]), float(r[3]) ** 2, float(r[3]) / float(r[1])) for r in rows])
    log = ngspice(f"window_{replica}_{corner}", window_deck(replica, corner, DROPS[-1]))
    window = float(re.search(r"t_drop\s*=\s*(\S+)", log)[1]) - 2.05e-9
    total = white = 0.0
    frequencies = [row[0] for row in spectra[0]]
    for k in range(1, len(frequencies)):
        f0, f1 = frequencies[k - 1], frequencies[k]
        current = sum(s[k][1] + s[k - 1][1] for s in spectra) / (2 * len(spectra))
        gain = sum(s[k][2] + s[k - 1][2] for s in spectra) / (2 * len(spectra))
        x = math.pi * math.sqrt(f0 * f1) * window
        part = current / gain ** 2 * (math.sin(x) / x) ** 2 * (f1 - f0)
        total += part
        if f0 >= 1e6:
            white += part
    return window, math.sqrt(white) * 1e3, math.sqrt(total - white) * 1e3


def null_deck(replica, corner, seed):
    vdd = CORNERS[corner][3]
    drivers = [f"d{group}{side}" for side in "pm" for group in GROUPS]
    lines = [f"{replica} null, {corner}, seed {seed}", *header(corner, seed), f".include {DECK}", "",
             "* SUPPLY AND BIAS", "vsup vdd 0 {vdd}", *bias_lines(), "",
             f"xreplica gp gm clk vdd bias fp fm split vdd 0 {replica}", "",
             "* RESET LEVELS", f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0",
             "egp p_cm cm vin 0 0.5", "egm m_cm cm vin 0 -0.5", "",
             "* ACTUATOR",
             "xnull gp gm p_cm m_cm reset reset_b vdd_hold vdd_hold " + " ".join(drivers) + f" vdd 0 null_dac_half hold={HOLD[replica]}",
             "vhold vdd_hold 0 {vdd}", "", "* SEQUENCER STAND-IN"]
    for name in drivers:
        lines += [f"vrest_{name} rest_{name} 0 dc {vdd}", f"vstep_{name} step_{name} 0 dc {vdd}",
                  f"b{name} {name} 0 v=v(rest_{name}) + (v(step_{name}) - v(rest_{name})) * v(strobe) / {vdd}"]
    lines += ["", "* TIMING",
              f"vreset reset 0 pwl(0 {vdd} {OPEN:g} {vdd} {OPEN + EDGE:g} 0)",
              f"vreset_b reset_b 0 pwl(0 0 {OPEN:g} 0 {OPEN + EDGE:g} {vdd})",
              f"vstrobe strobe 0 pwl(0 0 {STEP:g} 0 {STEP + EDGE:g} {vdd})",
              f"vclk clk 0 pwl(0 0 {FIRE:g} 0 {FIRE + EDGE:g} {vdd})", ".end", ""]
    return "\n".join(lines)


def zero_code():
    return {group: 0 for group in GROUPS}


class Session(null_search.Session):
    """The earlier study's ngspice session on a half-size deck."""

    def __init__(self, replica, corner, seed, tag=""):
        self.corner, self.vdd = corner, CORNERS[corner][3]
        self.name = f"null_{replica}_{corner}_{seed}{tag}"
        (RUN / f"{self.name}.sp").write_text(null_deck(replica, corner, seed))
        self.log = open(RUN / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{self.name}.sp"], cwd=RUN, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.ask("set num_threads=1")


def search(session, noise_mv, rng, fires):
    """Largest group first, one fire a group; with 12 fires the last group takes a majority of three."""
    code = zero_code()
    single = GROUPS if fires == 10 else GROUPS[:-1]
    for group in single:
        decision, _ = session.fire(code, rng.gauss(0.0, noise_mv * 1e-3) if noise_mv else 0.0)
        code[group] = -decision
    if fires == 12:
        votes = sum(session.fire(code, rng.gauss(0.0, noise_mv * 1e-3) if noise_mv else 0.0)[0]
                    for _ in range(VOTES))
        code[GROUPS[-1]] = -1 if votes > 0 else 1
    return code


def residual(session, code):
    low, high = -RESIDUAL_SPAN, RESIDUAL_SPAN
    for _ in range(RESIDUAL_STEPS):
        middle = (low + high) / 2
        if session.fire(code, middle)[0] > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2 * 1e3


def null_run(replica, corner, seed, noise_mv, fires, power_up):
    session = Session(replica, corner, seed, f"_p{power_up}" if power_up else "")
    try:
        rng = random.Random(1000 * seed + power_up)
        code = search(session, noise_mv, rng, fires)
        left = residual(session, code)
        return replica, corner, seed, power_up, fires, left, " ".join(f"{code[g]:+d}" for g in GROUPS)
    finally:
        session.close()


def weights(replica, corner):
    session = Session(replica, corner, 0, "_weights")
    try:
        found = {}
        for group in GROUPS:
            code = zero_code()
            code[group] = 1
            found[group] = session.gate_step(code) * 1e3
        return found
    finally:
        session.close()


def statistics(values):
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / max(len(values) - 1, 1)) ** 0.5
    return mean, sigma, max(values, key=abs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("task", choices=["offset", "noise", "weights", "null"])
    parser.add_argument("--replicas", nargs="+", default=REPLICAS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 31)))
    parser.add_argument("--power-ups", type=int, default=1)
    parser.add_argument("--fires", type=int, choices=[10, 12], default=12)
    parser.add_argument("--noise-mv", type=float, nargs="+", default=[0.0],
                        help="decision noise a fire in mV, one a replica and corner in that order, or one for all")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args()
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text((SINGLE_RUN / ".spiceinit").read_text())
    jobs = min(args.jobs, 2)

    if args.task == "noise":
        for replica in args.replicas:
            for corner in args.corners:
                window, white, slow = noise(replica, corner)
                print(f"{replica} {corner}: window {window * 1e9:.2f} ns, above 1 MHz {white:.3f} mV, "
                      f"1 kHz to 1 MHz {slow:.3f} mV")
        return 0

    if args.task == "weights":
        for replica in args.replicas:
            for corner in args.corners:
                found = weights(replica, corner)
                print(replica, corner, " ".join(f"{g}={w:.3f}" for g, w in found.items()),
                      f"range={sum(found.values()):.1f} mV")
        return 0

    if args.task == "offset":
        work = [(r, c, s) for r in args.replicas for c in args.corners for s in args.seeds]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(lambda job: driven_offset(*job), work))
        header_row = ["replica", "corner", "seed", "offset_mv"]
        out = args.out or RUN / "replica_half_offset.csv"
        index = 3
    else:
        pairs = [(r, c) for r in args.replicas for c in args.corners]
        values = args.noise_mv * len(pairs) if len(args.noise_mv) == 1 else args.noise_mv
        noise_of = dict(zip(pairs, values))
        work = [(r, c, s, noise_of[(r, c)], args.fires, p)
                for r, c in pairs for s in args.seeds for p in range(args.power_ups)]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(lambda job: null_run(*job), work))
        header_row = ["replica", "corner", "seed", "power_up", "fires", "residual_mv", "code"]
        out = args.out or RUN / "replica_half_null.csv"
        index = 5
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header_row)
        writer.writerows(results)
    for replica in args.replicas:
        for corner in args.corners:
            mean, sigma, worst = statistics([r[index] for r in results if r[0] == replica and r[1] == corner])
            print(f"{replica} {corner}: mean {mean:.3f} mV, sigma {sigma:.3f} mV, worst {worst:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

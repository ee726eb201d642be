"""Power-up null of the study replica: the sequencer's search in Python, each fire a transient in one ngspice session."""

import argparse
import csv
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from replica_offset import CORNERS, COMMON_MODE, HERE, RUN, bias_lines, header

GROUPS = ["c19", "c10", "c5", "c3", "c2", "c1", "f7", "f4", "f2", "f1"]
SCHEDULE = GROUPS  # one fire a group, largest first, ten fires

# FIRE TIMING
# reset opens, bottom plates step, then clk rises; every fire starts from the operating point
OPEN = 1.0e-9
STEP = 1.5e-9
FIRE = 2.0e-9
WINDOW = {"tt": 20e-9, "ss_cold": 25e-9, "ff_hot": 15e-9}
EDGE = 100e-12

RESIDUAL_SPAN = 0.006
RESIDUAL_STEPS = 8


def deck(corner, seed):
    vdd = CORNERS[corner][3]
    lines = [f"replica null, {corner}, seed {seed}", *header(corner, seed),
             f".include {HERE / 'replica_null.sp'}", "",
             "* SUPPLY AND BIAS", "vsup vdd 0 {vdd}", *bias_lines(), "",
             "* REPLICA", "xreplica gp gm clk vdd bias fp fm split vdd 0 replica_study", "",
             "* RESET LEVELS", f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0",
             "egp p_cm cm vin 0 0.5", "egm m_cm cm vin 0 -0.5", "",
             "* ACTUATOR"]
    drivers = []
    for side in "pm":
        drivers += [f"d{group}{side}" for group in GROUPS]
    lines.append("xnull gp gm p_cm m_cm reset reset_b vdd_hold vdd_hold " + " ".join(drivers) + " vdd 0 null_dac")
    lines.append("vhold vdd_hold 0 {vdd}")
    lines += ["", "* SEQUENCER STAND-IN",
              "* rest and step levels of every bank driver's input, set between fires"]
    for name in drivers:
        lines += [f"vrest_{name} rest_{name} 0 dc {vdd}", f"vstep_{name} step_{name} 0 dc {vdd}",
                  f"b{name} {name} 0 v=v(rest_{name}) + (v(step_{name}) - v(rest_{name})) * v(strobe) / {vdd}"]
    lines += ["", "* TIMING",
              f"vreset reset 0 pwl(0 {vdd} {OPEN:g} {vdd} {OPEN + EDGE:g} 0)",
              f"vreset_b reset_b 0 pwl(0 0 {OPEN:g} 0 {OPEN + EDGE:g} {vdd})",
              f"vstrobe strobe 0 pwl(0 0 {STEP:g} 0 {STEP + EDGE:g} {vdd})",
              f"vclk clk 0 pwl(0 0 {FIRE:g} 0 {FIRE + EDGE:g} {vdd})",
              ".end", ""]
    return "\n".join(lines)


def levels(state, vdd):
    """Driver input levels (rest, step) for each bank of a group in state +1, 0 or -1.

    A driver input at vdd holds its bottom plate at vss. +1 raises gp and lowers gm.
    """
    high, low = vdd, 0.0
    if state > 0:
        return {"p": (high, low), "m": (low, high)}
    if state < 0:
        return {"p": (low, high), "m": (high, low)}
    return {"p": (high, high), "m": (high, high)}


class Session:
    """One ngspice process on one deck; commands go in on stdin and each answer ends at a marker line."""

    def __init__(self, corner, seed, tag=""):
        self.corner, self.vdd = corner, CORNERS[corner][3]
        self.name = f"null_{corner}_{seed}{tag}"
        path = RUN / f"{self.name}.sp"
        path.write_text(deck(corner, seed))
        self.log = open(RUN / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=RUN, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.ask("set num_threads=1")

    def ask(self, command):
        self.count += 1
        marker = f"END{self.count}"
        self.process.stdin.write(f"{command}\necho {marker}\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"{self.name}: ngspice stopped; see its log")
            self.log.write(line)
            if line.strip() == marker:
                return answer
            if "timestep too small" in line or re.search(r"(?i)\berror\b", line):
                raise RuntimeError(f"{self.name}: {line.strip()}")
            answer.append(line)

    def value(self, expression):
        for line in self.ask(f"let answer = {expression}\necho \"VALUE $&answer\""):
            if line.startswith("VALUE "):
                return float(line.split()[1])
        raise RuntimeError(f"{self.name}: no value for {expression}")

    def set_code(self, code):
        commands = []
        for group, state in code.items():
            for side, (rest, step) in levels(state, self.vdd).items():
                commands += [f"alter vrest_d{group}{side} dc = {rest}", f"alter vstep_d{group}{side} dc = {step}"]
        self.ask("\n".join(commands))

    def fire(self, code, vin=0.0):
        """One fire of the replica; +1 if it decided for gp above gm (fp ends high)."""
        self.set_code(code)
        self.ask(f"alter vin dc = {vin}")
        self.ask(f"tran 20p {FIRE + WINDOW[self.corner]:g}")
        split = self.value("v(fp)[length(time)-1] - v(fm)[length(time)-1]")
        self.ask("destroy all")
        return (1 if split > 0 else -1), split

    def gate_step(self, code):
        """Differential gate step of a code with the replica idle (no fire)."""
        self.set_code(code)
        self.ask("alter vin dc = 0")
        self.ask("alter @vclk[pwl] = [ 0 0 10n 0 ]")
        self.ask(f"tran 10p {STEP + 2e-9:g}")
        before = self.value(f"v(gp)[0] - v(gm)[0]")
        after = self.value("v(gp)[length(time)-1] - v(gm)[length(time)-1]")
        self.ask("destroy all")
        self.ask(f"alter @vclk[pwl] = [ 0 0 {FIRE:g} 0 {FIRE + EDGE:g} {self.vdd} ]")
        return after - before

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            self.log.close()


def zero_code():
    return {group: 0 for group in GROUPS}


def search(session, noise_mv, rng):
    """Largest group first: fire, then move that group against the decision. One fire a group."""
    code = zero_code()
    for group in SCHEDULE:
        noise = rng.gauss(0.0, noise_mv * 1e-3) if noise_mv else 0.0
        decision, _ = session.fire(code, noise)
        code[group] = -decision
    return code


def residual(session, code):
    """Input at which the nulled replica decides neither way, by bisection with the code held."""
    low, high = -RESIDUAL_SPAN, RESIDUAL_SPAN
    for _ in range(RESIDUAL_STEPS):
        middle = (low + high) / 2
        decision, _ = session.fire(code, middle)
        if decision > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2 * 1e3


def null_run(corner, seed, noise_mv, power_up=0):
    session = Session(corner, seed, f"_p{power_up}" if power_up else "")
    try:
        rng = random.Random(1000 * seed + power_up)
        code = search(session, noise_mv, rng)
        left = residual(session, code)
        return corner, seed, power_up, left, " ".join(f"{code[g]:+d}" for g in GROUPS)
    finally:
        session.close()


def weights(corner, seed=0):
    session = Session(corner, seed, "_weights")
    try:
        found = {}
        for group in GROUPS:
            code = zero_code()
            code[group] = 1
            found[group] = session.gate_step(code) * 1e3
        return found
    finally:
        session.close()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 31)))
    parser.add_argument("--power-ups", type=int, default=1)
    parser.add_argument("--noise-mv", type=float, nargs="+", default=[0.0],
                        help="input-referred decision noise a corner, in the order of --corners")
    parser.add_argument("--weights", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(RUN / "null_search.csv"))
    args = parser.parse_args()
    if args.weights:
        for corner in args.corners:
            print(corner, " ".join(f"{g}={w:.3f}" for g, w in weights(corner).items()), "mV")
        return 0
    noise = dict(zip(args.corners, args.noise_mv * len(args.corners) if len(args.noise_mv) == 1 else args.noise_mv))
    jobs = [(c, s, noise[c], p) for c in args.corners for s in args.seeds for p in range(args.power_ups)]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda job: null_run(*job), jobs))
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "power_up", "residual_mv", "code"])
        writer.writerows(results)
    for corner in args.corners:
        values = [r[3] for r in results if r[0] == corner]
        mean = sum(values) / len(values)
        sigma = (sum((v - mean) ** 2 for v in values) / max(len(values) - 1, 1)) ** 0.5
        print(f"{corner}: n={len(values)} noise={noise[corner]} mV residual mean={mean:.3f} mV sigma={sigma:.3f} mV "
              f"worst={max(values, key=abs):.3f} mV fires={len(SCHEDULE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

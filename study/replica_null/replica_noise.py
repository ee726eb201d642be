"""Input-referred noise of the study replica over its integration window, an estimate from .noise."""

import math
import re
import subprocess
import sys

from replica_offset import CORNERS, COMMON_MODE, HERE, RUN, bias_lines, header

DROPS = [0.05, 0.1, 0.15, 0.2, 0.25]


def noise_deck(corner, drop):
    return "\n".join([
        f"replica noise, {corner}, drop {drop}", *header(corner, 0),
        f".include {HERE / 'replica_null.sp'}", "vsup vdd 0 {vdd}", *bias_lines(),
        f"vcm cm 0 {COMMON_MODE}", "vin vin 0 dc 0 ac 1",
        "egp gp_src cm vin 0 0.5", "egm gm_src cm vin 0 -0.5", "rgp gp_src gp 100", "rgm gm_src gm 100",
        "xreplica gp gm vdd vdd bias fp fm split vdd 0 replica_study",
        f"vfp fp 0 {{vdd-{drop}}}", f"vfm fm 0 {{vdd-{drop}}}",
        "bdiff diff 0 v=(i(vfp)-i(vfm))*1e4",
        ".control", "set num_threads=1", "noise v(diff) vin dec 20 1e3 1e11", "setplot noise1",
        f"wrdata noise_{corner}_{drop}.txt inoise_spectrum onoise_spectrum", ".endc", ".end", ""])


def window_deck(corner, drop):
    vdd = CORNERS[corner][3]
    return "\n".join([
        f"replica integration window, {corner}", *header(corner, 0),
        f".include {HERE / 'replica_null.sp'}", "vsup vdd 0 {vdd}", *bias_lines(),
        f"vcm cm 0 {COMMON_MODE}", "rgp cm gp 100", "rgm cm gm 100",
        "xreplica gp gm clk vdd bias fp fm split vdd 0 replica_study",
        f"vclk clk 0 pwl(0 0 2n 0 2.1n {vdd})",
        f".meas tran t_drop when v(fp)={vdd - drop} fall=1",
        ".control", "set num_threads=1", "tran 5p 12n", ".endc", ".end", ""])


def run(name, text):
    (RUN / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    return log


def main():
    for corner in CORNERS:
        spectra = []
        for drop in DROPS:
            run(f"noise_{corner}_{drop}", noise_deck(corner, drop))
            rows = [line.split() for line in (RUN / f"noise_{corner}_{drop}.txt").read_text().splitlines()]
            # wrdata repeats the scale before every vector: f, inoise, f, onoise
            spectra.append([(float(r[0]), float(r[3]) ** 2, float(r[3]) / float(r[1])) for r in rows])
        log = run(f"window_{corner}", window_deck(corner, DROPS[-1]))
        window = float(re.search(r"t_drop\s*=\s*(\S+)", log)[1]) - 2.05e-9
        total = white = 0.0
        frequencies = [row[0] for row in spectra[0]]
        for k in range(1, len(frequencies)):
            f0, f1 = frequencies[k - 1], frequencies[k]
            current = sum(s[k][1] + s[k - 1][1] for s in spectra) / (2 * len(spectra))
            gain = sum(s[k][2] + s[k - 1][2] for s in spectra) / (2 * len(spectra))
            density = current / gain ** 2
            x = math.pi * math.sqrt(f0 * f1) * window
            weight = (math.sin(x) / x) ** 2
            total += density * weight * (f1 - f0)
            if f0 >= 1e6:
                white += density * weight * (f1 - f0)
        print(f"{corner}: window {window * 1e9:.2f} ns, sigma {math.sqrt(total) * 1e3:.3f} mV "
              f"(above 1 MHz {math.sqrt(white) * 1e3:.3f} mV, below it {math.sqrt(total - white) * 1e3:.3f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

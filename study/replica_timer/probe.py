"""Gate-node level, V_eq and top-plate common mode at each fire of a scratch run saved with wave.raw."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import raw  # noqa: E402
from pemtrix import ngspice, ra_bench  # noqa: E402
from timer_runs import PRECHARGE, POINTS  # noqa: E402

for folder in sys.argv[1:]:
    folder = Path(folder)
    corner = folder.name.rsplit("_c", 1)[0]
    w = raw.read(folder / "wave.raw")
    t = w["time"]
    found = ngspice.values((folder / "deck.log").read_text())
    times, _ = ra_bench.starts([True] * len(POINTS))
    for k, t0 in enumerate(times):
        fire = t0 + ra_bench.AMP_RISE + PRECHARGE[corner]
        at = lambda name, when: float(np.interp(when, t, w[name]))
        gp, gm = at("v(xcore.xtimer.gp)", fire - 20e-12), at("v(xcore.xtimer.gm)", fire - 20e-12)
        pre = fire - PRECHARGE[corner] + 0.9e-9
        top = (found[f"top_p_{k}"] + found[f"top_m_{k}"]) / 2
        print(f"{folder.name:12s} {k}  gate cm {1e3 * (gp + gm) / 2:6.1f} mV  top cm {1e3 * top:6.1f} mV  "
              f"V_eq {1e3 * (gm - gp):5.1f} mV  (before step {1e3 * (at('v(xcore.xtimer.gm)', pre) - at('v(xcore.xtimer.gp)', pre)):5.2f})")

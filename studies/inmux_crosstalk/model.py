"""Linear model of the crosstalk deck from the single-device scan at ss_1v08_125."""
import re
import sys
from pathlib import Path

import numpy as np

nl = [13, 15, 18, 20, 25, 30, 35, 50]
pl = [13, 20, 25, 35, 50, 70, 100]
tags = [f"n{l}" for l in nl] + [f"p{l}" for l in pl]
run = sys.argv[1] if len(sys.argv) > 1 else "scan3_ss125"
base = Path(__file__).resolve().parents[2] / "build" / "signoff" / f"xtalk.{run}" / "spec" / "gate_scan" / "ss_1v08_125"
sep = {}
for line in open(base / "run.log"):
    m = re.match(r"sep (\S+) (full|low) (\w+) (\S+) (\S+) nS", line)
    if m:
        sep[(float(m.group(1)), m.group(2), m.group(3))] = (float(m.group(4)), float(m.group(5)))
a = np.loadtxt(base / "gate_on.txt")
pin = a[:, 0]
gon = {t: a[:, 2 * k + 3] for k, t in enumerate(tags)}


def crosstalk(n, p, kn, kp, top, bottom, kind="gate"):
    """dB of INP - INN for 1 V differential on an off channel at +1.0 V."""
    def g(pin_name, side):
        k = 0 if side == "top" else 1
        return kn * sep[(top, pin_name, f"n{n}")][k] + kp * sep[(top, pin_name, f"p{p}")][k]
    i_top = 0.5 * (g("full", "top") - g("low", "top")) * 1e-9
    i_bottom = 0.5 * (g("full", "bottom") - g("low", "bottom")) * 1e-9
    ron = lambda v: 1 / np.interp(v, pin, kn * gon[f"n{n}"] + kp * gon[f"p{p}"])
    z_top = 1e3 + ron(top)
    z_bottom = 1e3 + ron(bottom)
    diff = z_top * i_top - z_bottom * i_bottom
    return 20 * np.log10(abs(diff)), np.sign(diff), z_top * i_top, z_bottom * i_bottom


if __name__ == "__main__":
    for name, n, p, kn, kp in (("base", 35, 35, 1, 1), ("a1", 13, 100, 2.75, 4)):
        for top, bottom in ((1.0, 0.2), (0.8, 0.4)):
            db, sign, vt, vb = crosstalk(n, p, kn, kp, top, bottom)
            print(f"{name} outputs {top}/{bottom}: {db:.1f} dB sign {sign:+.0f}, INP {vt*1e9:.0f} nV INN {vb*1e9:.0f} nV")

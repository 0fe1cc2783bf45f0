#!/usr/bin/env python3
"""Writes cells/binmod_lf.sch, the loop filter as unit rppd strips and cap_cmim units."""

from pathlib import Path

# One 30 kOhm rppd strip is the unit of every resistor, so each role is a
# chain of equal strips that the layout can interleave.
UNIT = "w=0.5e-6 l=58.80e-6 m=1 b=0"
CAP = "w=70.66e-6 l=70.66e-6 m=1"

# role: (units, first net, last net), p side; the n side swaps p for n
ROLES = {
    "rin": (20, "INP", "x1p"),
    "rfb": (20, "DACP", "x1p"),
    "rsh": (12, "x1p", "VSS"),
    "r2": (20, "x1p", "OUTP"),
    "rz": (1, "OUTP", "zp"),
}
DUMMIES = 4

NOTES = {
    "rin": "rin 600k",
    "rfb": "rfb 600k, equal to rin for the 0.5 + Vin/2 transfer",
    "rsh": "rsh 360k, x1 near 0.30 V",
    "r2": "r2 600k",
    "rz": "rz 30k",
}


def n_side(net):
    return {"INP": "INN", "DACP": "DACN", "OUTP": "OUTN", "x1p": "x1n", "zp": "zn"}.get(net, net)


def resistor(lines, name, x, y, top, bottom):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} {UNIT} model=rppd body=VSS spiceprefix=X}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name} lab={top}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=m{name} lab={bottom}}}")


def capacitor(lines, index, x, y, top, bottom):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name=C{index} model=cap_cmim {CAP} spiceprefix=X}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=lc{index} lab={top}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=mc{index} lab={bottom}}}")


def main():
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Written by cells/binmod_lf.py, edit that script and run it again.} -300 -760 0 0 0.4 0.4 {}",
        "T {Passive two-pole loop filter. Every resistor is a chain of 30k rppd unit strips, bodies on VSS.} "
        "-300 -720 0 0 0.3 0.3 {}",
    ]
    pins = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "DACP"), ("ipin", "DACN")]
    for k, (kind, net) in enumerate(pins):
        lines.append(f"C {{{kind}.sym}} -300 {-660 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")
    for k, (kind, net) in enumerate([("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "VSS")]):
        lines.append(f"C {{{kind}.sym}} 900 {-660 + 30 * k} 0 0 {{name=p{k + 5} lab={net}}}")

    # resistor chains, one row a role and side
    y = -500
    for side in ("p", "n"):
        for role, (units, first, last) in ROLES.items():
            if side == "n":
                first, last = n_side(first), n_side(last)
            lines.append(f"T {{{NOTES[role]}, {side} side}} -300 {y - 10} 0 0 0.2 0.2 {{}}")
            for k in range(units):
                top = first if k == 0 else f"{role}{side}_{k}"
                bottom = last if k == units - 1 else f"{role}{side}_{k + 1}"
                resistor(lines, f"R{role}{side}{k + 1}", k * 60, y, top, bottom)
            y += 120

    lines.append(f"T {{dummy strips at the ends of the resistor array}} -300 {y - 10} 0 0 0.2 0.2 {{}}")
    for k in range(DUMMIES):
        resistor(lines, f"Rdummy{k + 1}", k * 60, y, "VSS", "VSS")
    y += 160

    # c1 and c2, 60 pF each, halves with the plates swapped
    for cap, (p, n) in (("c1", ("x1p", "x1n")), ("c2", ("zp", "zn"))):
        first = 1 if cap == "c1" else 9
        lines.append(f"T {{{cap}, 60 pF between {p} and {n}, 7.5 pF units, top plate first}} -300 {y - 60} 0 0 0.3 0.3 {{}}")
        for k in range(8):
            top, bottom = (p, n) if k < 4 else (n, p)
            capacitor(lines, first + k, k * 120, y, top, bottom)
        y += 160

    Path(__file__).with_suffix(".sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

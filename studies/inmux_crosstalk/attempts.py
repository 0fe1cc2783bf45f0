"""Edited copies of the schematic netlist for the crosstalk attempts, in build/xtalk/ATTEMPT.

Run from the project's root after `make netlist`; base is the drawn cell's own netlist.
"""
import re
from pathlib import Path

source = Path("build/binmod_inmux.spice").read_text().splitlines()
gate = re.compile(r"^(XM\d+) (\S+) (\S+) (\S+) (VSS|VDD) (sg13_lv_nmos|sg13_lv_pmos) w=(32u|64u) l=0.35u ng=\d+ m=1$")


def device(name, drain, gate_net, source_net, body, model, width, length):
    fingers = max(1, round(width / 4))
    return f"{name} {drain} {gate_net} {source_net} {body} {model} w={width:g}u l={length:g}u ng={fingers} m=1"


def split(line, match, nmos, pmos):
    name, out, enable, pin, body, model, _ = match.groups()
    width, length = nmos if model.endswith("nmos") else pmos
    return [device(name, out, enable, pin, body, model, width, length)]


def t_switch(line, match, nmos, pmos, pmos_series=True):
    name, out, enable, pin, body, model, _ = match.groups()
    mid = f"mid_{pin.lower()}_{enable.rstrip('_b')}"
    width, length = nmos if model.endswith("nmos") else pmos
    lines = []
    if model.endswith("nmos") or pmos_series:
        lines.append(device(name + "a", mid, enable, pin, body, model, width, length))
        lines.append(device(name + "b", out, enable, mid, body, model, width, length))
    else:
        lines.append(device(name, out, enable, pin, body, model, width, length))
    if model.endswith("nmos"):
        lines.append(device(name + "g", mid, enable + "_b", "VSS", "VSS", "sg13_lv_nmos", 2, 0.13))
    return lines


attempts = {
    "base": lambda l, m: [l],
    "a1_split": lambda l, m: split(l, m, (88, 0.13), (256, 1.0)),
    "a1b_split": lambda l, m: split(l, m, (40, 0.15), (240, 0.7)),
    "a2_tswitch": lambda l, m: t_switch(l, m, (56, 0.35), (112, 0.35)),
    "a3_half_t": lambda l, m: t_switch(l, m, (48, 0.5), (64, 0.5), pmos_series=False),
}
for name, change in attempts.items():
    out = []
    for line in source:
        match = gate.match(line)
        out += change(line, match) if match else [line]
    folder = Path("build/xtalk") / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "binmod_inmux.spice").write_text("\n".join(out) + "\n")

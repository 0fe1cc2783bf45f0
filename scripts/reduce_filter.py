#!/usr/bin/env python3
"""Reduce each chain of series rppd strips in an extracted netlist to a few rppd devices.

A chain is a run of rppd devices joined through nets that are not ports and
touch exactly two resistor terminals and otherwise only capacitors. Its
first and last strips stay as drawn, and the strips between them become
SEGMENTS devices joined at the inner nets nearest their evenly spaced
points. A device of several strips has their whole length and the kit's
end resistance (rzspec) times the number of strips, which keeps the chain's
resistance at every corner and temperature because the ends have a
temperature coefficient of their own. lhead and cpx are scaled in the same
way so that the device keeps the strips' substrate capacitance.

The end strips stay because a long device puts half of its substrate
capacitance on each of its ends, and one end of r2 and rz is OUTP or OUTN,
the comparator's input. Each dropped inner net's capacitance moves to the
kept joint nearest to it along the chain. The model bench reads every inner
net as a load on its chain's x1 or z node, which the joint still is, so it
reads the same values from the reduced filter as from the full one.
"""

import argparse
import os
import re
import sys
from collections import OrderedDict
from pathlib import Path

from merge_fingers import MergeError, number

# nets of each element letter other than C and X
NODE_COUNTS = {"r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "e": 4, "g": 4, "m": 4, "q": 4, "s": 4, "t": 4, "j": 3, "k": 0}
KIT_PARAMETERS = ("rzspec", "lhead", "cpx")
GROUND = "VSS"
SEGMENTS = 2
ENDS = 1


class ReduceError(Exception):
    pass


def kit_defaults(library=None):
    """rzspec, lhead and cpx of the kit's rppd subcircuit."""
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ReduceError("PDK_ROOT is not set, so the kit's rppd can't be read")
        library = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
    text = Path(library).read_text()
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ReduceError(f"{library} has no subckt rppd")
    values = {}
    for name in KIT_PARAMETERS:
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)\s", match.group(1))
        if not found:
            raise ReduceError(f"{library}: rppd has no plain {name}")
        values[name] = float(found.group(1))
    return values


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReduceError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(line):
    """(kind, nets, words) of one element line: kind is rppd, cap or other."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "c":
        if len(words) < 4 or "=" in words[3]:
            raise ReduceError(f"can't read the capacitor {line.strip()!r}")
        try:
            number(words[3])
        except MergeError as error:
            raise ReduceError(f"{error} in {line.strip()!r}") from None
        return "cap", words[1:3], words
    if letter == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        model_at = plain[-1]
        if model_at < 2:
            raise ReduceError(f"can't read the instance {line.strip()!r}")
        nets = words[1:model_at]
        if words[model_at].lower() == "rppd":
            if len(nets) != 3:
                raise ReduceError(f"rppd with {len(nets)} nets: {line.strip()!r}")
            return "rppd", nets, words
        return "other", nets, words
    if letter not in NODE_COUNTS:
        raise ReduceError(f"can't read the element {line.strip()!r}")
    count = NODE_COUNTS[letter]
    if len(words) < count + 1:
        raise ReduceError(f"too few nets in {line.strip()!r}")
    return "other", words[1:count + 1], words


def strip_parameters(words):
    parameters = OrderedDict()
    for word in words[5:]:
        if "=" not in word:
            raise ReduceError(f"can't read the rppd {' '.join(words)!r}")
        name, value = word.split("=", 1)
        parameters[name.lower()] = value
    if set(parameters) != {"l", "w"}:
        raise ReduceError(f"{words[0]}: a strip with parameters other than l and w: {' '.join(words)!r}")
    return number(parameters["l"]), number(parameters["w"])


def chains_of(body, ports):
    """Each chain as (strip indices in order, first net, last net, inner nets in order)."""
    terminals, others = {}, {}
    strips = {}
    for index, (kind, nets, words) in body.items():
        if kind == "rppd" and nets[0] != nets[1]:
            strips[index] = nets
            for net in nets[:2]:
                terminals.setdefault(net, []).append(index)
            others[nets[2]] = others.get(nets[2], 0) + 1
        elif kind != "cap":
            for net in nets:
                others[net] = others.get(net, 0) + 1
    inner = {net for net, joined in terminals.items()
             if len(joined) == 2 and net not in ports and net != "0" and not others.get(net)}

    chains, used = [], set()
    for start, joined in terminals.items():
        if start in inner:
            continue
        for index in joined:
            if index in used:
                continue
            order, passed, net, current = [], [], start, index
            while True:
                used.add(current)
                order.append(current)
                first, second = strips[current][:2]
                net = second if first == net else first
                if net not in inner:
                    break
                passed.append(net)
                current = next(k for k in terminals[net] if k != current)
            chains.append((order, start, net, passed))
    loops = [body[index][2][0] for index in strips if index not in used]
    if loops:
        raise ReduceError(f"rppd strips in a loop of inner nets: {' '.join(loops)}")
    return chains


def device_line(words, start, end, bulk, sizes, kit):
    """One rppd of the given strips' whole length, from start to end."""
    count = len(sizes)
    width = sizes[0][1]
    length = sum(strip_length for strip_length, _ in sizes)
    lhead = count * kit["lhead"]
    cpx = kit["cpx"] * (length + lhead + count * width) / (length + lhead + width)
    return (f"{words[0]} {start} {end} {bulk} rppd l={length * 1e6:.10g}u w={width * 1e6:.10g}u "
            f"rzspec={count * kit['rzspec']:.10g} lhead={lhead:.10g} cpx={cpx:.10g}")


def reduce_body(lines, ports, kit, segments=SEGMENTS, ends=ENDS):
    """The body's lines with its chains reduced, and the chains, strips and devices."""
    body = OrderedDict()
    for index, line in enumerate(lines):
        if line.strip() and line.strip()[0] not in "*.":
            body[index] = element(line)

    replaced, dropped, joint = {}, set(), {}
    chains = strips = devices = 0
    for order, start, end, passed in chains_of(body, ports):
        if len(order) < 2:
            continue
        sizes = [strip_parameters(body[index][2]) for index in order]
        widths = {width for _, width in sizes}
        bulks = {body[index][1][2] for index in order}
        if len(widths) != 1 or len(bulks) != 1:
            names = " ".join(body[index][2][0] for index in order)
            raise ReduceError(f"a chain of strips with unequal widths or bulks: {names}")
        bulk = bulks.pop()

        # the end strips as they are, joints at evenly spaced strips between
        # them, and each dropped net to the nearest joint
        count = len(order)
        keep = min(ends, (count - 1) // 2)
        middle = count - 2 * keep
        parts = min(segments if keep else max(segments, 2), middle)
        bounds = [keep + round(k * middle / parts) for k in range(parts + 1)]
        if keep:
            bounds = [0, *bounds, count]
        nets = [start, *passed, end]
        place = [0.0]
        for strip_length, _ in sizes:
            place.append(place[-1] + strip_length)
        kept = bounds[1:-1]
        for position in range(1, count):
            if position not in kept:
                nearest = min(kept, key=lambda bound: (abs(place[bound] - place[position]), bound))
                joint[nets[position]] = nets[nearest]

        for first, last in zip(bounds[:-1], bounds[1:]):
            if last - first > 1:
                words = body[order[first]][2]
                replaced[order[first]] = device_line(words, nets[first], nets[last], bulk, sizes[first:last], kit)
                dropped.update(order[first + 1:last])
        chains += 1
        strips += count
        devices += len(bounds) - 1

    # A capacitor between two nets that fall on one joint would vanish, but
    # the model bench reads it as a load on both, so it goes to VSS twice.
    moved = OrderedDict()
    for index, (kind, nets, words) in body.items():
        if kind != "cap" or not any(net in joint for net in nets):
            continue
        farads = number(words[3])
        first, second = (joint.get(net, net) for net in nets)
        if first == second:
            second, farads = GROUND, 2 * farads
        if first != second:
            pair = tuple(sorted((first, second)))
            moved[pair] = moved.get(pair, 0.0) + farads
        dropped.add(index)

    names = {words[0].lower() for _, _, words in body.values()}
    if any(name.startswith("cchain") for name in names):
        raise ReduceError("the netlist already holds Cchain capacitors")
    out = []
    for index, line in enumerate(lines):
        if index in replaced:
            out.append(replaced[index])
        elif index not in dropped:
            out.append(line)
    tail = [f"Cchain{number_} {first} {second} {farads * 1e15:.9g}f"
            for number_, ((first, second), farads) in enumerate(moved.items())]
    return out[:-1] + tail + out[-1:], (chains, strips, devices)


def reduce_netlist(text, kit, segments=SEGMENTS, ends=ENDS):
    """The netlist's lines with every chain reduced, and its chains, strips and devices."""
    if segments < 1 or (segments < 2 and ends < 1):
        raise ReduceError(f"{segments} segments and {ends} end strips a chain: the inner capacitance needs a joint")
    lines = joined_lines(text)
    out, counts, found = [], [0, 0, 0], False
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            out.append(lines[index])
            index += 1
            continue
        last = next((k for k in range(index + 1, len(lines))
                    if lines[k].split()[:1] and lines[k].split()[0].lower() in (".ends", ".subckt")), None)
        if last is None or lines[last].split()[0].lower() != ".ends":
            raise ReduceError(f"the subcircuit {words[1] if len(words) > 1 else ''} has no .ends of its own")
        ports = {word for word in words[2:] if "=" not in word}
        body, subckt_counts = reduce_body(lines[index + 1:last + 1], ports, kit, segments, ends)
        out += [lines[index], *body]
        counts = [total + part for total, part in zip(counts, subckt_counts)]
        found = True
        index = last + 1
    if not found:
        raise ReduceError("no subcircuit")
    if not counts[0]:
        raise ReduceError("no chain of two or more rppd strips")
    return out, tuple(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--kit", type=Path, help="the kit's resistors_mod.lib (default under PDK_ROOT)")
    parser.add_argument("--segments", type=int, default=SEGMENTS,
                        help="devices a chain between its end strips (default %(default)s)")
    parser.add_argument("--ends", type=int, default=ENDS, help="strips kept as they are at each end (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit = kit_defaults(args.kit)
        lines, (chains, strips, devices) = reduce_netlist(args.netlist.read_text(), kit, args.segments, args.ends)
    except (OSError, ReduceError, MergeError) as error:
        print(f"reduce_filter: {args.netlist}: {error}", file=sys.stderr)
        return 1
    summary = f"{strips} rppd strips of {chains} chains in {devices} devices"
    args.out.write_text("\n".join([f"* generated by scripts/reduce_filter.py from {args.netlist}: {summary}",
                                   *lines]) + "\n")
    print(f"reduce_filter: {summary}, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

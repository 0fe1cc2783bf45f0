"""Synthetic transients of the modulator's CLK, BS and VDD, written as ngspice raw files."""

import numpy as np

PERIOD = 500e-9
DELAY = 125e-9
EDGE = 1e-9
CLK_TO_BS = 3e-9
GRID = 25e-9


def sigma_delta(density, count=320):
    """First-order sigma-delta bits of a DC level given as a ones-density."""
    bits, state = [], 0.5
    for _ in range(count):
        state += density
        bits.append(state >= 1)
        state -= bits[-1]
    return np.array(bits, dtype=bool)


def weighted(bits):
    """The ones-density that the window and triangular weights should give for these bits."""
    k = np.arange(256)
    weight = np.minimum(k + 1, 256 - k)
    return float(weight @ bits[64:320] / weight.sum())


def transient(bits, vdd=1.2, ramp=None, cycles=None, stop=None, moved=None):
    """Columns time, v(clk), v(bs), v(vdd) for a bitstream.

    Bit n is the BS level at CLK rise n. BS moves to it CLK_TO_BS after the fall that precedes
    that rise, as the flip-flop does. moved = {n: seconds} instead centres the change into bit n
    at that offset from rise n. ramp is a VDD rise time from 0 V, which CLK's high level follows.
    """
    cycles = len(bits) if cycles is None else cycles
    rise = DELAY + PERIOD * np.arange(cycles)
    stop = rise[-1] + PERIOD / 2 if stop is None else stop

    # breakpoints of CLK as a share of VDD
    clk_time = np.concatenate([[0.0], np.stack([rise - EDGE / 2, rise + EDGE / 2,
                                                rise + PERIOD / 2 - EDGE / 2, rise + PERIOD / 2 + EDGE / 2], 1).ravel()])
    clk_share = np.concatenate([[0.0], np.tile([0.0, 1.0, 1.0, 0.0], cycles)])

    # breakpoints of BS
    bs_time, bs_share = [0.0], [float(bits[0])]
    for n in range(1, min(cycles, len(bits))):
        if bits[n] == bits[n - 1]:
            continue
        centre = rise[n] + (moved or {}).get(n, CLK_TO_BS - PERIOD / 2)
        bs_time += [centre - EDGE / 2, centre + EDGE / 2]
        bs_share += [float(bits[n - 1]), float(bits[n])]

    # VDD
    supply_time = [0.0, ramp] if ramp else [0.0]
    supply = [0.0, vdd] if ramp else [vdd]

    time = np.unique(np.concatenate([clk_time, bs_time, supply_time, np.arange(0.0, stop, GRID), [stop]]))
    time = time[time <= stop]
    level = np.interp(time, supply_time, supply)
    return {"time": time, "v(clk)": level * np.interp(time, clk_time, clk_share),
            "v(bs)": level * np.interp(time, bs_time, bs_share), "v(vdd)": level}


def write_raw(path, columns, binary=True, flags="real"):
    """Write columns as ngspice does with 'write' (binary) or 'set filetype=ascii'."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    kinds = ["time" if name == "time" else "voltage" for name in names]
    header = ["Title: binmod synthetic", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(header) + "\nBinary:\n").encode())
            stream.write(table.tobytes())
        else:
            lines = header + ["Values:"]
            for number, row in enumerate(table):
                lines.append(f" {number}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]] + [""]
            stream.write(("\n".join(lines) + "\n").encode())
    return path

"""Ones-density of the bitstream BS, sampled at the CLK rises of a transient."""

from pathlib import Path

import numpy as np

from . import MeasureError, raw

# clock and window
PERIOD = 500e-9
RISES = 320
SETTLE = 64
WINDOW = 256

# checks
TOGGLE_BY = 32
EDGE_GUARD = 5e-9

# differential input range, volts
FULL_SCALE = 1.0


def weights():
    """Triangular weights over the window, so the loop filter's state at either edge barely counts."""
    k = np.arange(WINDOW)
    return np.minimum(k + 1, WINDOW - k)


def rises(time, clk, vdd):
    """Times at which CLK rises through the instantaneous VDD/2, interpolated."""
    level = clk - vdd / 2
    upward = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))

    # A rise counts only once CLK has been well below mid-supply since the last one.
    # Near 0 V at the start of a supply ramp, solver noise would otherwise count twice.
    low = np.flatnonzero(clk < 0.4 * vdd - 1e-3)
    counted, last = [], -1
    for index in upward:
        before = np.searchsorted(low, index, side="right") - 1
        if before >= 0 and low[before] > last:
            counted.append(index)
            last = index
    return _crossing_times(time, level, np.array(counted, dtype=int))


def crossings(time, signal, vdd):
    """Times at which signal passes the instantaneous VDD/2 either way."""
    level = signal - vdd / 2
    above = level >= 0
    return _crossing_times(time, level, np.flatnonzero(above[:-1] != above[1:]))


def _crossing_times(time, level, index):
    share = -level[index] / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure(path):
    """Weighted ones-density of BS over the window of one raw file."""
    path = Path(path)
    plot = raw.read(path)
    time = plot["time"]
    clk, bs, vdd = (raw.vector(plot, node, path) for node in ("clk", "bs", "vdd"))

    # clock
    edges = rises(time, clk, vdd)
    if len(edges) < RISES:
        raise MeasureError(f"{path.name} ends early: {len(edges)} CLK rises, {RISES} needed")
    window = edges[SETTLE:RISES]
    if time[-1] < window[-1] + EDGE_GUARD:
        raise MeasureError(f"{path.name} ends early: {(time[-1] - window[-1]) * 1e9:.3g} ns after CLK rise {RISES - 1}, "
                           f"{EDGE_GUARD * 1e9:g} ns needed")

    # A glitch counted as a rise, or a missed rise, would shift every later bit.
    periods = np.diff(window)
    if (abs(periods - PERIOD) > 0.1 * PERIOD).any():
        worst = periods[np.argmax(abs(periods - PERIOD))]
        raise MeasureError(f"{path.name} has a CLK period of {worst * 1e9:.4g} ns in the window, not {PERIOD * 1e9:g} ns")

    # bits
    sampled = edges[:RISES]
    bits = np.interp(sampled, time, bs) > np.interp(sampled, time, vdd) / 2
    start = bits[:TOGGLE_BY + 1]
    if start.all() or not start.any():
        raise MeasureError(f"{path.name}: BS has not toggled by cycle {TOGGLE_BY} (all {int(start[0])})")

    # BS must be settled at every rise of the window
    changes = crossings(time, bs, vdd)
    if len(changes):
        place = np.searchsorted(changes, window)
        before = changes[np.maximum(place - 1, 0)]
        after = changes[np.minimum(place, len(changes) - 1)]
        nearest = np.minimum(abs(window - before), abs(after - window))
        close = np.flatnonzero(nearest <= EDGE_GUARD)
        if len(close):
            cycle = SETTLE + close[0]
            raise MeasureError(f"{path.name}: BS crosses VDD/2 {nearest[close[0]] * 1e9:.3g} ns from CLK rise {cycle} "
                               f"at {edges[cycle] * 1e6:.4f} us (a swapped clock edge?)")

    weight = weights()
    return float(weight @ bits[SETTLE:RISES] / weight.sum())


def ideal(vin):
    return 0.5 + vin / (2 * FULL_SCALE)


# the density bench's inputs, volts, by the tag of each run's folder
RUNS = {"m400": -0.4, "0": 0.0, "p400": 0.4}


def density(folder):
    """Densities and errors of the density bench's three runs, each in a folder of its own."""
    figures, errors = {}, {}
    for tag, vin in RUNS.items():
        figures[f"d_{tag}"] = measure(folder / f"density_{tag}" / "density.raw")
        errors[tag] = abs(figures[f"d_{tag}"] - ideal(vin))
    figures["error_pct"] = max(errors.values()) * 100
    figures["error_0_pct"] = errors["0"] * 100
    return figures


def density_shift(folder):
    low = measure(folder / "shift_low.raw")
    high = measure(folder / "shift_high.raw")
    return {"d_low": low, "d_high": high, "shift_pct": abs(high - low) * 100}


def density_0(folder):
    level = measure(folder / "density_0.raw")
    return {"d_0": level, "error_0_pct": abs(level - ideal(0.0)) * 100}


def density_in(folder):
    """Density and its error at the DC input that the raw file's channel sources carry."""
    path = folder / "density_in.raw"
    plot = raw.read(path)
    vin = raw.vector(plot, "in0p_src", path) - raw.vector(plot, "in0n_src", path)
    if vin.max() - vin.min() > 1e-6:
        raise MeasureError(f"{path.name}: the input moves by {(vin.max() - vin.min()) * 1e3:.3g} mV, not a DC input")
    level = measure(path)
    return {"vin_mv": float(vin.mean()) * 1e3, "d_in": level,
            "error_in_pct": abs(level - ideal(float(vin.mean()))) * 100}


# chop_residual: channel 0 of the macro at +20 mV, each phase in a folder of its own
CHOP_INPUT = 0.02
CHOP_PHASES = {"straight": 0, "crossed": 1}


def chop_pair(straight, crossed, vin=CHOP_INPUT):
    """Errors of a straight and a crossed conversion of vin and their mean, in % FS.

    The crossed phase converts -vin, so its density is taken as 1 - d before
    it is compared with the ideal, as the sequencer inverts BS on that phase.
    """
    for name, level in (("straight", straight), ("crossed", crossed)):
        if not 0.0 <= level <= 1.0:
            raise MeasureError(f"the {name} phase's density {level!r} is no ones-density")
    error_straight = (straight - ideal(vin)) * 100
    error_crossed = (1.0 - crossed - ideal(vin)) * 100
    residual = (error_straight + error_crossed) / 2
    return {"d_straight": straight, "d_crossed": crossed, "error_straight_pct": error_straight,
            "error_crossed_pct": error_crossed, "residual_signed_pct": residual, "residual_pct": abs(residual)}


def chop(folder):
    return chop_pair(*(measure(folder / f"chop_{phase}" / "chop.raw") for phase in CHOP_PHASES))


BENCHES = {"density": density, "density_shift": density_shift, "density_0": density_0, "density_in": density_in,
            "chop": chop}

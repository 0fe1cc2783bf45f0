#!/usr/bin/env python3
"""Behavioural loop of Binmod for choosing the loop-filter values (numpy only)."""

import argparse
import sys

import numpy as np

FS = 2e6
T = 1.0 / FS
VREF = 1.0
RON = 225.0
DAC_DELAY = 3e-9
FULL_SCALE = 1.0
BAND = 2.5e3
CANDIDATE_NOISE = 0.4e-3
K_BOLTZMANN = 1.380649e-23
SEED = 1

# rppd temperature coefficients from the kit's model card
TC1 = 170e-6
TC2 = 0.4e-6

# first cut, the steps taken from it, and the values drawn
CANDIDATES = [
    ("first cut", dict(rin=200e3, rfb=200e3, rsh=120e3, c1=30e-12, c2=30e-12, r2=600e3, rz=17e3)),
    ("c1 up for the legs", dict(rin=200e3, rfb=200e3, rsh=120e3, c1=42e-12, c2=18e-12, r2=600e3, rz=30e3)),
    ("r2 up", dict(rin=200e3, rfb=200e3, rsh=120e3, c1=30e-12, c2=30e-12, r2=900e3, rz=30e3)),
    ("rin and rsh up", dict(rin=400e3, rfb=400e3, rsh=240e3, c1=30e-12, c2=30e-12, r2=600e3, rz=30e3)),
    ("600k, 30 pF", dict(rin=600e3, rfb=600e3, rsh=360e3, c1=30e-12, c2=30e-12, r2=600e3, rz=30e3)),
    ("600k, 60 pF, rz 15k", dict(rin=600e3, rfb=600e3, rsh=360e3, c1=60e-12, c2=60e-12, r2=600e3, rz=15e3)),
    ("chosen", dict(rin=600e3, rfb=600e3, rsh=360e3, c1=60e-12, c2=60e-12, r2=600e3, rz=30e3)),
]
CHOSEN = dict(CANDIDATES[-1][1])

# R and C scale and temperature of the kit's passive corners
CORNERS = {
    "ff_1v32_m40": (0.9, -40.0),
    "tt_1v20_27": (1.0, 27.0),
    "ss_1v08_125": (1.1, 125.0),
    "ss_1v08_m40": (1.1, -40.0),
}

# comparator noise a decision at each corner, comp_noise on the schematic
CORNER_NOISE = {
    "ff_1v32_m40": 97e-6,
    "tt_1v20_27": 110e-6,
    "ss_1v08_125": 118e-6,
    "ss_1v08_m40": 175e-6,
}

# Spectrum as the model bench takes it: 2^16 cycles after 4096, tone at bin 19
# (579.8 Hz), so that harmonics 2 to 4 fall in band and stay in the noise sum.
SETTLE = 4096
POINTS = 65536
TONE_BIN = 19
SEEDS_PER_FIGURE = 6

# dither well below the comparator's own noise, to break up idle patterns
DITHER = 20e-6


def expm(matrix):
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled_matrix = matrix / 2.0**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled_matrix / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def rppd_tempco(temp_c):
    delta_t = temp_c - 27.0
    return 1 + TC1 * delta_t + TC2 * delta_t**2


def at_corner(values, corner):
    scale, temp_c = CORNERS[corner]
    out = dict(values)
    for key in ("rin", "rfb", "rsh", "r2", "rz"):
        out[key] = values[key] * scale * rppd_tempco(temp_c)
    for key in ("c1", "c2"):
        out[key] = values[key] * scale
    return out


class Loop:
    """Differential half circuit of the filter, with states x1 and the voltage on c2.

    Each floating capacitor C is 2C to the virtual ground of the half circuit. The
    comparator decides on x2 at CLK rise and the DAC follows at CLK fall plus
    DAC_DELAY, holding for a full period.
    """

    def __init__(self, values, ron=RON, dac_delay=DAC_DELAY):
        rin, rsh, rz = values["rin"], values["rsh"], values["rz"]
        rfb = values["rfb"] + ron
        rb = values["r2"] + rz
        c1h, c2h = 2 * values["c1"], 2 * values["c2"]
        self.rz_share = rz / rb

        g11 = 1 / rin + 1 / rfb + 1 / rsh + 1 / rb
        a = np.array([[-g11 / c1h, 1 / (rb * c1h)],
                      [1 / (rb * c2h), -1 / (rb * c2h)]])
        b = np.array([[1 / (rin * c1h), 1 / (rfb * c1h)],
                      [0.0, 0.0]])
        self.steps = [self._discrete(a, b, T / 2 + dac_delay),
                      self._discrete(a, b, T / 2 - dac_delay)]

    @staticmethod
    def _discrete(a, b, h):
        augmented = np.zeros((4, 4))
        augmented[:2, :2] = a * h
        augmented[:2, 2:] = b * h
        full = expm(augmented)
        return full[:2, :4].ravel().tolist()

    def run(self, vin, threshold):
        """Bits, and x1 and x2 (differential) at each CLK rise, for one input value per cycle."""
        pa00, pa01, ga00, ga01, pa10, pa11, ga10, ga11 = self.steps[0]
        pb00, pb01, gb00, gb01, pb10, pb11, gb10, gb11 = self.steps[1]
        share = self.rz_share
        half_ref = VREF / 2
        half_in = (np.asarray(vin, dtype=float) / 2).tolist()
        half_threshold = (np.asarray(threshold, dtype=float) / 2).tolist()

        count = len(half_in)
        bits = bytearray(count)
        x1_trace = [0.0] * count
        x2_trace = [0.0] * count
        v1 = v2 = 0.0
        dac = half_ref
        for k in range(count):
            x2 = v2 + share * (v1 - v2)
            x1_trace[k] = v1
            x2_trace[k] = x2
            bit = x2 > half_threshold[k]
            bits[k] = 1 if bit else 0
            u = half_in[k]

            # old bit until CLK fall plus the DAC delay
            v1, v2 = (pa00 * v1 + pa01 * v2 + ga00 * u + ga01 * dac,
                      pa10 * v1 + pa11 * v2 + ga10 * u + ga11 * dac)

            # a one pulls DACP low
            dac = -half_ref if bit else half_ref
            v1, v2 = (pb00 * v1 + pb01 * v2 + gb00 * u + gb01 * dac,
                      pb10 * v1 + pb11 * v2 + gb10 * u + gb11 * dac)

        return (np.frombuffer(bytes(bits), dtype=np.uint8).astype(float),
                2 * np.array(x1_trace), 2 * np.array(x2_trace))


def inband_power(bits, volts_per_bit):
    """In-band noise and distortion power and tone power of a bitstream, in V^2 at the input."""
    volts = (2.0 * bits - 1.0) * volts_per_bit
    window = np.hanning(len(volts))
    power = np.abs(np.fft.rfft(volts * window)) ** 2 * 2.0 / (len(volts) * np.sum(window**2))
    band_top = int(BAND / (FS / len(volts)))
    tone = set(range(TONE_BIN - 2, TONE_BIN + 3))
    kept = [k for k in range(3, band_top + 1) if k not in tone]

    # DC and tone bins are filled in at the average of the rest
    noise = np.sum(power[kept]) * band_top / len(kept)
    return noise, np.sum(power[sorted(tone)])


def sine_noise(values, amplitude, noise_rms, rng, runs=SEEDS_PER_FIGURE):
    """rms in-band noise at the input over several noise draws, and the worst x1 and x2 peaks."""
    loop = Loop(values)
    count = SETTLE + POINTS
    vin = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(count) / POINTS)
    volts_per_bit = VREF * values["rin"] / (values["rfb"] + RON)
    powers, tones, x1_peak, x2_peak = [], [], 0.0, 0.0
    for _ in range(runs):
        bits, x1, x2 = loop.run(vin, rng.normal(0.0, noise_rms, count))
        noise, tone = inband_power(bits[SETTLE:], volts_per_bit)
        powers.append(noise)
        tones.append(tone)
        x1_peak = max(x1_peak, np.max(np.abs(x1[SETTLE:])))
        x2_peak = max(x2_peak, np.max(np.abs(x2[SETTLE:])))
    return np.sqrt(np.mean(powers)), np.sqrt(np.min(powers)), np.sqrt(np.max(powers)), \
        np.sqrt(np.mean(tones)), x1_peak, x2_peak


def dc_point(values, vin, rng, cycles=3072, window=2048):
    """Ones-density over a triangular window, and the longest run of equal bits."""
    bits, _, x2 = Loop(values).run(np.full(cycles, vin), rng.normal(0.0, DITHER, cycles))
    tail = bits[-window:]
    weight = np.bartlett(window + 2)[1:-1]
    density = np.sum(weight * tail) / np.sum(weight)
    edges = np.flatnonzero(np.diff(bits[cycles // 4:]))
    longest = int(np.max(np.diff(edges))) if len(edges) > 1 else cycles
    return density, longest, np.max(np.abs(x2[cycles // 4:]))


def resistor_noise(values, corner, fmin=1.0, fmax=BAND, points=400):
    """Thermal noise of each resistor referred to the differential input, rms over the band."""
    corner_values = at_corner(values, corner)
    r = {key: corner_values[key] for key in ("rin", "rfb", "rsh", "r2", "rz")}
    r["ron"] = RON
    rfb_total = r["rfb"] + r["ron"]
    c1h = 2 * corner_values["c1"]
    c2h = 2 * corner_values["c2"]
    four_kt = 4 * K_BOLTZMANN * (CORNERS[corner][1] + 273.15)
    freqs = np.geomspace(fmin, fmax, points)

    # half circuit nodes x1, x2, z; each source as a current between two nodes (-1 is ground)
    branches = {"rin": (0, -1), "rfb": (0, -1), "ron": (0, -1), "rsh": (0, -1), "r2": (0, 1), "rz": (1, 2)}
    psd = {name: np.zeros(points) for name in branches}
    for index, f in enumerate(freqs):
        s = 2j * np.pi * f
        y = np.zeros((3, 3), dtype=complex)
        y[0, 0] = 1 / r["rin"] + 1 / rfb_total + 1 / r["rsh"] + 1 / r["r2"] + s * c1h
        y[0, 1] = y[1, 0] = -1 / r["r2"]
        y[1, 1] = 1 / r["r2"] + 1 / r["rz"]
        y[1, 2] = y[2, 1] = -1 / r["rz"]
        y[2, 2] = 1 / r["rz"] + s * c2h
        z = np.linalg.inv(y)
        gain = z[1, 0] / r["rin"]
        for name, (node_a, node_b) in branches.items():
            if name in ("rfb", "ron"):
                current = four_kt * r[name] / rfb_total**2
            else:
                current = four_kt / r[name]
            transfer = z[1, node_a] - (z[1, node_b] if node_b >= 0 else 0)

            # both halves, uncorrelated
            psd[name][index] = 2 * current * abs(transfer) ** 2 / abs(gain) ** 2
    return {name: np.sqrt(np.trapezoid(value, freqs)) for name, value in psd.items()}


def gains(values, f):
    """Differential gain from the input to x1 at DC, and from x1 to x2 at f."""
    g_total = 1 / values["rin"] + 1 / (values["rfb"] + RON) + 1 / values["rsh"]
    first = (1 / values["rin"]) / g_total
    s = 2j * np.pi * f
    c2h = 2 * values["c2"]
    second = (1 + s * values["rz"] * c2h) / (1 + s * (values["r2"] + values["rz"]) * c2h)
    return first, abs(second)


def common_mode(values, vin_cm=0.6, dac_mid=0.5):
    g = 1 / values["rin"] + 1 / (values["rfb"] + RON) + 1 / values["rsh"]
    return (vin_cm / values["rin"] + dac_mid / (values["rfb"] + RON)) / g


def budgets(values):
    tau1 = 2 * values["c1"] * values["rin"] * values["rfb"] / (values["rin"] + values["rfb"])
    tau_p2 = (2 * values["r2"] + values["rz"]) * values["c2"]
    g_total = 1 / values["rin"] + 1 / values["rfb"] + 1 / values["rsh"]
    tau1_legs = 2 * values["c1"] / g_total
    cap = values["c1"] + values["c2"]
    res = 2 * sum(values[key] for key in ("rin", "rfb", "rsh", "r2", "rz"))
    return tau1 * tau_p2, tau1_legs * tau_p2, cap, res


def total_noise(noise):
    return np.sqrt(sum(v**2 for v in noise.values()))


def overridden(parser, table, items):
    """A copy of table with NAME=VALUE items applied."""
    result = dict(table)
    for item in items:
        name, _, number = item.partition("=")
        try:
            result[name] = float(number) if name in table else None
        except ValueError:
            result[name] = None
        if result[name] is None:
            parser.error(f"cannot read {item!r}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE",
                        help="override a chosen value, e.g. r2=700e3")
    parser.add_argument("--noise", nargs="*", default=[], metavar="CORNER=VOLTS",
                        help="override a corner's comparator noise, e.g. ss_1v08_m40=250e-6")
    args = parser.parse_args()
    values = overridden(parser, CHOSEN, args.set)
    noise_at = overridden(parser, CORNER_NOISE, args.noise)
    rng = np.random.default_rng(SEED)
    minus3 = FULL_SCALE * 10 ** (-3 / 20)

    # candidates at ff_1v32_m40, -3 dBFS
    print("candidates at ff_1v32_m40, -3 dBFS sine, noise in uV rms referred to the input")
    print(f"{'step':20s} {'t1*tp2':>8s} {'w/legs':>8s} {'pF':>5s} {'MOhm':>5s} {'x1 cm':>6s}"
          f" {'quant':>6s} {'+comp':>6s} {'R 125C':>6s}")
    for label, candidate in CANDIDATES:
        product, product_legs, cap, res = budgets(candidate)
        ff = at_corner(candidate, "ff_1v32_m40")
        quant = sine_noise(ff, minus3, DITHER, rng)[0]
        with_comparator = sine_noise(ff, minus3, CANDIDATE_NOISE, rng)[0]
        thermal = total_noise(resistor_noise(candidate, "ss_1v08_125"))
        print(f"{label:20s} {product:8.2e} {product_legs:8.2e} {cap * 1e12:5.0f} {res / 1e6:5.2f}"
              f" {common_mode(candidate):6.3f} {quant * 1e6:6.0f} {with_comparator * 1e6:6.0f}"
              f" {thermal * 1e6:6.1f}")

    # chosen values
    print()
    print("values: " + " ".join(f"{key}={value:.4g}" for key, value in values.items()))
    product, product_legs, cap, res = budgets(values)
    print(f"tau1*tau_p2 = {product:.3g} s^2 (typical, no legs), {product_legs:.3g} s^2 with the legs")
    print(f"cap_cmim total = {cap * 1e12:.1f} pF, rppd total = {res / 1e6:.2f} MOhm")
    print(f"x1 common mode = {common_mode(values):.3f} V (input 0.6 V, DAC mid level 0.5 V)")
    first, _ = gains(values, 0.0)
    print(f"gain input to x1 at DC = {first:.3f}; x1 to comparator (x2): "
          + ", ".join(f"{gains(values, f)[1]:.3f} at {f:g} Hz" for f in (0.0, 1e3, 2.5e3)))

    print()
    print("quantisation noise at -3 dBFS (uV rms, mean of 6 draws, min..max), tone, node peaks")
    for corner in CORNERS:
        noise, low, high, tone, x1_peak, x2_peak = sine_noise(at_corner(values, corner), minus3, DITHER, rng)
        print(f"{corner}: quantisation_uv = {noise * 1e6:.0f} ({low * 1e6:.0f}..{high * 1e6:.0f}),"
              f" tone {tone:.3f} V rms, x1 peak {x1_peak * 1e3:.0f} mV, x2 peak {x2_peak * 1e3:.1f} mV")

    print()
    print("with each corner's comparator noise a decision: in-band noise (uV) and SNDR (dB)")
    levels = (-20.0, -12.0, -6.0, -4.0, -3.0, -2.0)
    print(f"{'corner':12s} {'noise':>6s} " + " ".join(f"{level:>11.0f}" for level in levels) + "   peak")
    for corner in CORNERS:
        corner_values = at_corner(values, corner)
        cells, peak = [], -1.0
        for level in levels:
            amplitude = FULL_SCALE * 10 ** (level / 20)
            noise = sine_noise(corner_values, amplitude, noise_at[corner], rng, runs=4)[0]
            sndr = 20 * np.log10(amplitude / np.sqrt(2) / noise)
            peak = max(peak, sndr)
            cells.append(f"{noise * 1e6:5.0f}/{sndr:5.1f}")
        print(f"{corner:12s} {noise_at[corner] * 1e6:6.0f} " + " ".join(cells) + f"   {peak:.1f}")

    print()
    print("DC transfer, ones-density against 0.5 + Vin/2 (error in % FS), longest run of equal bits")
    inputs = np.linspace(-0.8, 0.8, 9)
    print(f"{'vin':>6s} " + " ".join(f"{corner:>22s}" for corner in CORNERS))
    worst = {corner: 0.0 for corner in CORNERS}
    for vin in inputs:
        cells = []
        for corner in CORNERS:
            density, longest, _ = dc_point(at_corner(values, corner), vin, rng)
            error = (density - (0.5 + vin / 2)) * 100
            worst[corner] = max(worst[corner], abs(error))
            cells.append(f"{density:8.4f} {error:+6.2f} {longest:5d}")
        print(f"{vin:+6.2f} " + " ".join(f"{cell:>22s}" for cell in cells))
    print("worst DC error (% FS): " + ", ".join(f"{c} {w:.2f}" for c, w in worst.items()))

    print()
    print("resistor thermal noise, 1 Hz to 2.5 kHz, referred to the input (uV rms)")
    for corner in CORNERS:
        noise = resistor_noise(values, corner)
        print(f"{corner}: " + " ".join(f"{k} {v * 1e6:.1f}" for k, v in noise.items())
              + f", total {total_noise(noise) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""SNDR and ones-density of model bitstreams written as text files of 0 and 1."""

from pathlib import Path

import numpy as np

from . import MeasureError

FS = 2e6
BAND = 2.5e3
FULL_SCALE = 1.0

# Hann window: a coherent tone fills its own bin and one on each side, and
# DC leaks into bins 0 and 1, so bins 0 to 2 are not counted.
TONE_SIDE = 1
DC_BINS = 3


def read_bits(path, count):
    """The bits of a model run, which must hold exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text().strip()
    if not text:
        raise MeasureError(f"{path} is empty")
    stray = set(text) - {"0", "1"}
    if stray:
        raise MeasureError(f"{path} holds {''.join(sorted(stray))!r} besides 0 and 1")
    if len(text) != count:
        raise MeasureError(f"{path} holds {len(text)} bits, {count} expected")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def band_top(points, fs=FS, band=BAND):
    return int(band / (fs / points))


def check_tone(tone_bin, points, fs=FS, band=BAND):
    """Every harmonic from the third down must fall in band, so distortion enters the sum."""
    top = band_top(points, fs, band)
    if tone_bin <= DC_BINS + TONE_SIDE or 3 * tone_bin + TONE_SIDE > top:
        raise MeasureError(f"tone bin {tone_bin} puts its third harmonic at bin {3 * tone_bin}, "
                           f"outside the band (bins up to {top})")
    if np.gcd(tone_bin, points) != 1:
        raise MeasureError(f"tone bin {tone_bin} shares a factor with {points} points, so the tone is not coherent")


def sndr(samples, tone_bin, fs=FS, band=BAND):
    """Tone power over the in-band noise and every in-band harmonic, in dB.

    samples are volts (or any linear scale). DC is left out, and the tone's
    own bins are filled in at the mean of the five noise bins on each side.
    """
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    check_tone(tone_bin, points, fs, band)

    window = np.hanning(points)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    top = band_top(points, fs, band)
    tone = set(range(tone_bin - TONE_SIDE, tone_bin + TONE_SIDE + 1))
    kept = [k for k in range(DC_BINS, top + 1) if k not in tone]
    beside = [k for k in range(tone_bin - TONE_SIDE - 5, tone_bin + TONE_SIDE + 6) if k in kept]
    noise = power[kept].sum() + len(tone) * power[beside].mean()
    signal = power[sorted(tone)].sum()
    if noise <= 0 or signal <= 0:
        raise MeasureError("no noise or no tone in the band")
    return 10 * np.log10(signal / noise)


def bits_to_volts(bits):
    """Each bit as the DAC's differential feedback, +-full scale."""
    return (2.0 * np.asarray(bits, dtype=float) - 1.0) * FULL_SCALE


def density(bits):
    return float(np.mean(bits))


def power_spectrum(samples, fs=FS):
    """One-sided spectrum in dB of full scale, Hann window, with the bin frequencies.

    A full-scale sine reads 0 dB in its peak bin.
    """
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(len(samples))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) / (window.sum() / 2)
    frequency = np.arange(len(spectrum)) * fs / len(samples)
    return frequency, 20 * np.log10(np.maximum(spectrum / FULL_SCALE, 1e-15))


def reduced_spectrum(samples, fs=FS, full_below=10e3, per_decade=100):
    """Every bin up to full_below, then the mean power of log-spaced groups of bins."""
    frequency, level = power_spectrum(samples, fs)
    keep = frequency <= full_below
    rows = list(zip(frequency[keep][1:], level[keep][1:]))
    edges = np.geomspace(full_below, fs / 2, int(per_decade * np.log10(fs / 2 / full_below)) + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        group = (frequency > low) & (frequency <= high)
        if group.any():
            power = np.mean(10 ** (level[group] / 10))
            rows.append((float(np.sqrt(low * high)), float(10 * np.log10(power))))
    return rows

import math

import numpy as np

LOAD = 1e3
SOURCE = 50.0


def available_dbm(amplitude, rs=SOURCE):
    """Available power of a tone of EMF amplitude (peak) behind rs."""
    return 10 * math.log10(amplitude**2 / (8 * rs) / 1e-3)


def tone_emf(level_dbm, rs=SOURCE):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (level_dbm / 10))


def line_dbm(amplitude, load=LOAD):
    """Power in the load of a line of peak amplitude, in dBm."""
    if amplitude <= 0:
        raise ValueError("a spectral line of zero amplitude has no power")
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def mixing_frequencies(f1, f2, order):
    """Every distinct frequency m f1 + n f2 >= 0 with |m| + |n| <= order, DC first."""
    found = {0.0}
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order:
                f = m * f1 + n * f2
                if f > 0:
                    found.add(round(f, 3))
    return sorted(found)


def spectrum(t, v, f1, f2, start, stop, order=5):
    """Amplitude of every mixing product of f1 and f2 up to order, within [start, stop].

    A cosine and a sine at each product, an offset and a linear drift are fitted
    to the samples by least squares, so the window need not hold a common period
    of the two tones, only several periods of their spacing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and signal must be vectors of equal length")
    spacing = abs(f2 - f1)
    # the last time point may fall short of stop by rounding
    slack = 1e-6 * (stop - start)
    inside = (t >= start - slack) & (t <= stop + slack)
    if t[0] > start + slack or t[-1] < stop - slack or (stop - start) * spacing < 2 * (1 - 1e-9):
        raise ValueError(f"window {start:g} to {stop:g} s must be simulated and hold two periods of {spacing:g} Hz")
    t, v = t[inside], v[inside]
    frequencies = mixing_frequencies(f1, f2, order)
    if (stop - start) / t.size > 0.1 / frequencies[-1]:
        raise ValueError("time points are too sparse for the highest mixing product")

    drift = (t - 0.5 * (start + stop)) / (stop - start)
    columns = [np.ones_like(t), drift]
    for f in frequencies[1:]:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    amplitudes = np.hypot(coefficients[2::2], coefficients[3::2])
    return np.array(frequencies[1:]), amplitudes


def line_at(frequency, lines, f):
    index = int(np.argmin(np.abs(frequency - f)))
    if abs(frequency[index] - f) > 1e-6 * f:
        raise ValueError(f"no spectral line at {f:g} Hz")
    return float(lines[index])


def intercept(level_dbm, frequency, lines, f1, f2):
    """IIP3 in dBm from the output spectrum at one input level, the worse of its two sides.

    Returns the intercept, the two fundamentals and the two IM3 products (at
    2 f1 - f2 and 2 f2 - f1) in dBm in the load.
    """
    fundamental = [line_dbm(line_at(frequency, lines, f)) for f in (f1, f2)]
    products = [line_dbm(line_at(frequency, lines, f)) for f in (2 * f1 - f2, 2 * f2 - f1)]
    sides = [level_dbm + (fundamental[side] - products[side]) / 2 for side in range(2)]
    return min(sides), fundamental, products


def im3_slope(levels, products):
    """Rise of the IM3 products between two input levels in dB per dB, the lower of the two sides."""
    return min((products[1][side] - products[0][side]) / (levels[1] - levels[0]) for side in range(2))

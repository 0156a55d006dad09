from collections import namedtuple

import numpy as np
import skrf

from .spice import SpiceError

BAND = (470e6, 862e6)
Z0 = 50.0


def band_mask(frequency, band):
    frequency = np.real(np.asarray(frequency))
    low, high = band
    # ngspice sweep points land on the band edges only to rounding
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(mask):
        raise ValueError(f"no frequency point within {low:g} to {high:g} Hz")
    return mask


def across_load(vectors, node="v(rfout)", ground="v(vss)"):
    """A node's voltage against the die's VSS, where the on-chip mixer load returns."""
    missing = [name for name in (node, ground) if name not in vectors]
    if missing:
        raise ValueError("vector " + ", ".join(missing) + " was not saved")
    return np.asarray(vectors[node]) - np.asarray(vectors[ground])


def gain_db(frequency, vout, vin, band=BAND):
    """Lowest and highest 20 log10|vout/vin| within the band, edges included."""
    mask = band_mask(frequency, band)
    vout = np.asarray(vout)[mask]
    vin = np.asarray(vin)[mask]
    if np.any(vin == 0):
        raise ValueError("input voltage is zero at a frequency in the band")
    gain = 20 * np.log10(np.abs(vout / vin))
    return float(gain.min()), float(gain.max())


def gain_at_db(frequency, vout, vin, f):
    """20 log10|vout/vin| at the swept point f, which must be one of the points."""
    frequency = np.real(np.asarray(frequency))
    vout = np.asarray(vout)
    vin = np.asarray(vin)
    if frequency.ndim != 1 or vout.shape != frequency.shape or vin.shape != frequency.shape:
        raise ValueError("frequency, output and input must be vectors of equal length")
    match = np.nonzero(np.abs(frequency - f) <= 1e-9 * f)[0]
    if match.size != 1:
        raise ValueError(f"{f:g} Hz is not a swept point")
    index = match[0]
    if vin[index] == 0:
        raise ValueError(f"input voltage is zero at {f:g} Hz")
    return float(20 * np.log10(np.abs(vout[index] / vin[index])))


def s11_max(frequency, s11, band=BAND):
    """Highest 20 log10|S11| within the band, edges included, and its frequency."""
    mask = band_mask(frequency, band)
    frequency = np.real(np.asarray(frequency))[mask]
    s11 = np.asarray(s11)
    if s11.shape != mask.shape:
        raise ValueError("frequency and S11 vectors must be of equal length")
    reflection = 20 * np.log10(np.abs(s11[mask]))
    worst = int(np.argmax(reflection))
    return float(reflection[worst]), float(frequency[worst])


def network(frequency, s):
    frequency = np.real(np.asarray(frequency, dtype=complex))
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] != frequency.size:
        raise ValueError(f"expected S-parameters of shape ({frequency.size}, 2, 2), got {s.shape}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


Stability = namedtuple("Stability", "k_min k_min_frequency delta_max delta_max_frequency")


def rollett(frequency, s, band=None):
    """Lowest Rollett K and highest |Delta| of a two-port in 50 ohm, each with its frequency.

    s has shape (n, 2, 2). Every frequency point counts unless a band is given.
    """
    two_port = network(frequency, s)
    f = two_port.f
    k = two_port.stability
    delta = np.abs(two_port.s[:, 0, 0] * two_port.s[:, 1, 1] - two_port.s[:, 0, 1] * two_port.s[:, 1, 0])
    if band is not None:
        mask = band_mask(f, band)
        f, k, delta = f[mask], k[mask], delta[mask]
    if np.any(np.isnan(k)) or np.any(np.isnan(delta)):
        raise ValueError("K or Delta is not a number at some frequency")
    low = int(np.argmin(k))
    high = int(np.argmax(delta))
    return Stability(float(k[low]), float(f[low]), float(delta[high]), float(f[high]))


def s_from_ngspice(vectors):
    """S-parameters of shape (n, 2, 2) from the s_i_j vectors of an ngspice sp plot."""
    lowered = {name.lower(): value for name, value in vectors.items()}
    names = [[f"s_{row}_{column}" for column in (1, 2)] for row in (1, 2)]
    missing = [name for row in names for name in row if name not in lowered]
    if missing:
        raise SpiceError("sp vectors missing: " + ", ".join(missing))
    return np.stack(
        [np.stack([np.asarray(lowered[name], dtype=complex) for name in row], axis=-1) for row in names],
        axis=-2,
    )

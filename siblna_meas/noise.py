import re
from collections import defaultdict

import numpy as np
from scipy.constants import k as BOLTZMANN

PRINTED = re.compile(r"^\s*((?:on|in)oise\S*|frequency)\s*=\s*(\S*)\s*$")
TOTALS = ("onoise_spectrum", "inoise_spectrum")

# elements that the kit's device cells add below the instance that a schematic places; x0
# only holds a resistor's body and heads, and is otherwise an instance of the design's own
# (Magic names the first device of an extracted cell X0)
KIT_INNER = re.compile(r"^(?:[mdqr]sky130_fd_pr__\w+|rbody|rhead)$")
RESISTOR_INNER = re.compile(r"^(?:rbody|rhead)$")


def noise_figure_db(out_noise_total_v2_per_hz, out_noise_source_v2_per_hz, gain_from_emf, rs=50.0, t0=290.0):
    """Noise figure in dB for a source resistance rs at t0 (290 K).

    ngspice gives the source resistor the circuit temperature, so at 85 C the plain ratio total/source divides by too much source noise, and removing the source's own share and referring the rest to 4 k t0 rs is right at every temperature.
    The densities are output noise in V^2/Hz (ngspice writes V/sqrt(Hz)
    unless `set sqrnoise` is given), and gain_from_emf is |vout/vs| with vs
    the source EMF behind rs. Arrays are taken point by point.
    """
    total = np.asarray(out_noise_total_v2_per_hz, dtype=float)
    source = np.asarray(out_noise_source_v2_per_hz, dtype=float)
    reference = np.abs(np.asarray(gain_from_emf)) ** 2 * 4 * BOLTZMANN * t0 * rs
    if np.any(reference <= 0):
        raise ValueError("gain from the source EMF must not be zero")

    added = total - source
    # a noiseless stage leaves only rounding here, which must not go negative
    if np.any(added < -1e-9 * np.abs(total)):
        raise ValueError("source share exceeds the total output noise")
    figure = 10 * np.log10(1 + np.maximum(added, 0) / reference)
    return float(figure) if figure.ndim == 0 else figure


def band_noise_figure_db(vectors, source):
    """Frequencies and noise figures in dB of a swept noise plot (V^2/Hz, `set sqrnoise`).

    vectors must hold frequency, onoise_spectrum, inoise_spectrum and
    onoise_SOURCE, the source resistor's share. The gain from the source EMF
    is taken from the output over the input-referred noise at each point.
    """
    names = ["frequency", "onoise_spectrum", "inoise_spectrum", f"onoise_{source}"]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError("noise vectors missing: " + ", ".join(missing))
    frequency, total, referred, share = arrays = [np.real(np.asarray(vectors[name])).astype(float) for name in names]
    if frequency.ndim != 1 or frequency.size == 0 or any(array.shape != frequency.shape for array in arrays):
        raise ValueError("noise vectors must be non-empty and of equal length")
    if np.any(referred <= 0) or np.any(total <= 0):
        raise ValueError("noise densities must be positive at every point")
    return frequency, noise_figure_db(total, share, np.sqrt(total / referred))


def at(frequency_vector, values, f):
    """Value at frequency f, interpolated linearly between the nearest points."""
    frequency = np.real(np.asarray(frequency_vector))
    values = np.asarray(values)
    if frequency.shape != values.shape or frequency.size == 0:
        raise ValueError("frequency and value vectors must be non-empty and of equal length")
    order = np.argsort(frequency)
    frequency = frequency[order]
    values = values[order]
    low, high = frequency[0], frequency[-1]
    span = 1e-9 * max(abs(low), abs(high))
    if f < low - span or f > high + span:
        raise ValueError(f"{f:g} Hz is outside the swept {low:g} to {high:g} Hz")
    f = min(max(f, low), high)
    if np.iscomplexobj(values):
        return complex(np.interp(f, frequency, values.real) + 1j * np.interp(f, frequency, values.imag))
    return float(np.interp(f, frequency, values))


def printed_noise(text):
    """Frequency and densities of a noise plot of one point, from the lines of `print all`.

    Each line reads `name = value`. A density line that does not parse, a name
    given twice, or a missing frequency or onoise_spectrum raises ValueError.
    """
    frequency = None
    densities = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            if re.match(r"^\s*(?:on|in)oise\S*\s*=", line):
                raise ValueError(f"garbled noise line '{line.strip()}'")
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled noise line '{line.strip()}'") from None
        if not np.isfinite(number) or (name != "frequency" and number < 0):
            raise ValueError(f"noise line '{line.strip()}' holds no valid density")
        if name == "frequency":
            if frequency is not None:
                raise ValueError("more than one frequency printed, so the plot is not of one point")
            frequency = number
        elif name in densities:
            raise ValueError(f"{name} printed twice")
        else:
            densities[name] = number
    if frequency is None:
        raise ValueError("no frequency printed")
    if "onoise_spectrum" not in densities:
        raise ValueError("no onoise_spectrum printed")
    return frequency, densities


def element_totals(densities):
    """Output noise of each element, its printed parts checked against its total.

    ngspice prints an element's total (onoise_r.x1.rl) and its parts, named by a
    further '.' or '_' (onoise_r.x1.rl_thermal, onoise.m.x1.m1.id). The element
    totals must add up to onoise_spectrum.
    """
    names = {name[len("onoise") + 1:]: value for name, value in densities.items()
             if name.startswith("onoise") and name not in TOTALS}
    parts = defaultdict(float)
    totals = {}
    for name, value in names.items():
        owner = next((name[:cut] for cut in (name.rfind("."), name.rfind("_"))
                      if cut > 0 and name[:cut] in names), None)
        if owner is None:
            totals[name] = value
        else:
            parts[owner] += value
    for name, value in parts.items():
        if abs(value - totals[name]) > 1e-5 * totals[name] + 1e-12 * densities["onoise_spectrum"]:
            raise ValueError(f"parts of {name} add up to {value:.4g}, not its total {totals[name]:.4g}")

    spectrum = densities["onoise_spectrum"]
    if not totals or abs(sum(totals.values()) - spectrum) > 1e-4 * spectrum:
        raise ValueError(f"element noise adds up to {sum(totals.values()):.4g}, not onoise_spectrum {spectrum:.4g}")
    return totals


def device_of(element):
    """Instance path of the device that holds an element (r.xdut.xcore.xrl.x0.rbody gives xdut.xcore.xrl)."""
    path = element[2:] if element[1:2] == "." else element
    names = path.split(".")
    resistor = False
    while len(names) > 1 and KIT_INNER.match(names[-1]):
        resistor = resistor or bool(RESISTOR_INNER.match(names[-1]))
        names.pop()
    if resistor and len(names) > 1 and names[-1] == "x0":
        names.pop()
    return ".".join(names)


def device_noise(densities):
    """Output noise density of each device, the parts of its elements summed."""
    devices = defaultdict(float)
    for element, value in element_totals(densities).items():
        devices[device_of(element)] += value
    return dict(devices)


def contributors(densities, source, count=5, group=None):
    """The count largest devices other than source (all with count None), each with its share of F - 1.

    F - 1 is in proportion to the output noise less the source's own share, so
    the shares of all devices but the source add up to 1. group, if given, maps
    the device densities to summed groups (the fingers of one drawn device).
    """
    devices = device_noise(densities)
    if group is not None:
        if source not in devices:
            raise ValueError(f"no noise printed for the source {source}")
        grouped = group({name: value for name, value in devices.items() if name != source})
        grouped[source] = devices[source]
        devices = grouped
    if source not in devices:
        raise ValueError(f"no noise printed for the source {source}")
    added = densities["onoise_spectrum"] - devices.pop(source)
    if added <= 0:
        raise ValueError("source share is the whole output noise")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return [(device, value / added) for device, value in ranked[:count]]

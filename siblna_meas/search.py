import math

import numpy as np

CODE_BITS = 6
CODE_COUNT = 2**CODE_BITS


def logic_level(voltage, vdd, name):
    """1 above vdd/2, else 0. A level between 0.3 vdd and 0.7 vdd raises ValueError."""
    voltage = float(voltage)
    if not (voltage <= 0.3 * vdd or voltage >= 0.7 * vdd):
        raise ValueError(f"{name} at {voltage:.3g} V is not a valid logic level for vdd {vdd:g} V")
    return int(voltage > vdd / 2)


def code_from_bits(bits_voltages, vdd):
    """Integer code from the CODE0 to CODE5 voltages, LSB first."""
    voltages = list(bits_voltages)
    if len(voltages) != CODE_BITS:
        raise ValueError(f"expected {CODE_BITS} bit voltages, got {len(voltages)}")
    return sum(logic_level(voltage, vdd, f"CODE{position}") << position
               for position, voltage in enumerate(voltages))


def first_rise(t, v, threshold, name):
    """Time at which v first rises through threshold, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError(f"{name}: time and signal must be vectors of equal length")
    above = v > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise ValueError(f"{name} never rises through {threshold:.3g} V")
    index = rising[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def code_runs(t, bits, vdd, shortest):
    """Codes held on the CODE pins, in time order, as (code, first time, last time).

    Samples where a bit sits between 0.3 vdd and 0.7 vdd are edges and belong to
    no run. A run shorter than shortest is an edge's passing state and is dropped.
    """
    t = np.asarray(t, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != CODE_BITS or bits.shape[1] != t.size or t.ndim != 1:
        raise ValueError(f"expected {CODE_BITS} bit vectors as long as the time vector")
    valid = np.all((bits <= 0.3 * vdd) | (bits >= 0.7 * vdd), axis=0)
    weights = 2 ** np.arange(CODE_BITS)
    codes = (weights @ (bits > vdd / 2)).astype(int)

    runs = []
    index = 0
    while index < t.size:
        if not valid[index]:
            index += 1
            continue
        end = index
        while end + 1 < t.size and valid[end + 1] and codes[end + 1] == codes[index]:
            end += 1
        if t[end] - t[index] >= shortest:
            if runs and runs[-1][0] == codes[index]:
                runs[-1] = (runs[-1][0], runs[-1][1], float(t[end]))
            else:
                runs.append((int(codes[index]), float(t[index]), float(t[end])))
        index = end + 1
    return runs


def values_before_ends(t, v, runs, guard):
    """v at guard before the end of each run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and signal must be vectors of equal length")
    times = []
    for code, start, end in runs:
        if end - guard < start:
            raise ValueError(f"code {code} is held for {end - start:.3g} s, less than the {guard:.3g} s guard")
        times.append(end - guard)
    return np.interp(times, t, v)


def sweep_decisions(cmp_voltages, vdd):
    """Decisions at codes 0 to 63 from the latched CMP voltage sampled at each code."""
    voltages = list(cmp_voltages)
    if len(voltages) != CODE_COUNT:
        raise ValueError(f"expected {CODE_COUNT} decisions, got {len(voltages)}")
    return [logic_level(voltage, vdd, f"CMP at code {code}") for code, voltage in enumerate(voltages)]


def leg_bias_error(vga, vgb, vb):
    """Largest |(vga + vgb)/2 - vb| over the codes, in volts."""
    vga, vgb, vb = (np.asarray(vector, dtype=float) for vector in (vga, vgb, vb))
    if vga.shape != vgb.shape or vga.shape != vb.shape or vga.size == 0:
        raise ValueError("leg gate and bias vectors must be non-empty and of equal length")
    error = np.abs((vga + vgb) / 2 - vb)
    if not np.all(np.isfinite(error)):
        raise ValueError("leg gate or bias voltage is not finite")
    return float(error.max())


def sweep_reference(decisions):
    """Reference code from comparator decisions at codes 0 to 63.

    A decision of 1 means the current is too high at that code. The reference
    is the largest code with a decision of 0, or 0 when every decision is 1.
    """
    decisions = list(decisions)
    if len(decisions) != CODE_COUNT:
        raise ValueError(f"expected {CODE_COUNT} decisions, got {len(decisions)}")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError("decisions must be 0 or 1")
    low = [code for code, decision in enumerate(decisions) if decision == 0]
    return max(low) if low else 0


def code_error_lsb(found, reference):
    return abs(int(found) - int(reference))


def cycles_to_done(t_release, t_done, period):
    """Clock cycles from reset release to done, rounded up.

    An elapsed time within a thousandth of a cycle above a whole count is
    taken as that count, because edge times carry simulator rounding.
    """
    if period <= 0:
        raise ValueError("clock period must be positive")
    if t_done < t_release:
        raise ValueError("done precedes reset release")
    return math.ceil((t_done - t_release) / period - 1e-3)

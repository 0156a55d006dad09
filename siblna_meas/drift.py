from collections import namedtuple

import numpy as np

Drift = namedtuple("Drift", "drift_db drift_db_per_c recal_step_c")


def gain_drift(cases, step_db=1.0):
    """Worst gain drift over (trim temperature, measuring temperature, gain at each) cases.

    Each case holds the gain at one code at the temperature where that code was
    trimmed and at the one where it is measured. The recalibration step is the
    temperature change after which the worst slope moves the gain by step_db.
    """
    cases = list(cases)
    if not cases:
        raise ValueError("no drift case given")
    drifts = []
    slopes = []
    for trim_temp, measure_temp, trim_gain, measure_gain in cases:
        values = np.array([trim_temp, measure_temp, trim_gain, measure_gain], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"case trimmed at {trim_temp} C and measured at {measure_temp} C is not finite")
        if trim_temp == measure_temp:
            raise ValueError(f"case trimmed and measured at the same {trim_temp} C")
        drift = abs(measure_gain - trim_gain)
        drifts.append(drift)
        slopes.append(drift / abs(measure_temp - trim_temp))
    slope = max(slopes)
    if slope == 0:
        raise ValueError("the gain does not move with temperature, so the temperature did not take effect")
    return Drift(max(drifts), slope, step_db / slope)

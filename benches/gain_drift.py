from siblna_bench import emit, main, trim
from siblna_meas.drift import gain_drift
from siblna_meas.rf import across_load, gain_at_db

FREQUENCY = 666e6
TEMPERATURES = {"cold": -30.0, "room": 27.0, "hot": 85.0}

# (trimmed at, measured at)
CASES = (("room", "cold"), ("room", "hot"), ("cold", "hot"), ("hot", "cold"))


def measure(corner):
    places = {label: corner.at(temp, label) for label, temp in TEMPERATURES.items()}
    codes = {label: trim(place).code for label, place in places.items()}

    gains = {}
    for measured, place in places.items():
        place.run("gain_drift", **{f"code_{label}": code for label, code in codes.items()})
        for trimmed in TEMPERATURES:
            vectors = place.raw(f"gain_code_{trimmed}.raw")
            gains[trimmed, measured] = gain_at_db(vectors["frequency"], across_load(vectors), vectors["v(rfin)"],
                                                  FREQUENCY)

    drift = gain_drift((TEMPERATURES[trimmed], TEMPERATURES[measured], gains[trimmed, trimmed],
                        gains[trimmed, measured]) for trimmed, measured in CASES)
    emit(**{f"code_{label}": code for label, code in codes.items()})
    shown = sorted({(trimmed, trimmed) for trimmed, _ in CASES} | set(CASES))
    emit(**{f"gain_{trimmed}_code_at_{measured}_db": gains[trimmed, measured] for trimmed, measured in shown})
    emit(drift_db=drift.drift_db, drift_db_per_c=drift.drift_db_per_c, recal_step_c=drift.recal_step_c)


main(measure)

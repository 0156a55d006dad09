from siblna_bench import LONG_RUN_S, PERIOD, SETTLE, check_settled, emit, main, search_result
from siblna_meas.rf import across_load
from siblna_meas.spice import SpiceError
from siblna_meas.tone import tone_amplitude, tone_gain_db

FREQUENCY = 666e6
WINDOW = 0.4e-6


def measure(corner):
    corner.run("top", timeout_s=LONG_RUN_S)
    vectors = corner.raw("top.raw")
    result = search_result(corner, vectors)
    t, rfin, rfout = vectors["time"], vectors["v(rfin)"], across_load(vectors)
    start = result.done + SETTLE
    stop = start + WINDOW
    if stop > t[-1]:
        raise SpiceError(f"DONE at {result.done * 1e6:.3g} us leaves no settled window before {t[-1] * 1e6:.3g} us")

    # the tone must be on across the whole window
    edge = 8 / FREQUENCY
    first = tone_amplitude(t, rfin, FREQUENCY, start, start + edge)
    last = tone_amplitude(t, rfin, FREQUENCY, stop - edge, stop)
    if abs(first - last) > 0.01 * max(first, last):
        raise SpiceError(f"the input tone is {first * 1e3:.3g} mV at the window's start and {last * 1e3:.3g} mV at its end")

    gain = tone_gain_db(t, rfin, rfout, FREQUENCY, start, stop)
    emit(code=result.code, cycles=result.cycles, tone_gain_db=gain)
    check_settled(corner, vectors, start, stop, (PERIOD, 1 / FREQUENCY))


main(measure)

from siblna_bench import LONG_RUN_S, PERIOD, SETTLE, check_settled, emit, main, search_result
from siblna_meas.rf import across_load
from siblna_meas.spice import SpiceError
from siblna_meas.tone import tone_amplitude, tone_gain_db

FREQUENCY = 666e6
WINDOW = 0.4e-6

# the tone's start, which top.cir takes as a parameter, and the periods that it runs
# before and through its window
TONE_START = 6.3e-6
TONE_LEAD = 20 / FREQUENCY
TONE_WINDOW = 40 / FREQUENCY

# content at the tone's frequency without the tone, against the tone at RFOUT
SPUR_LIMIT = 0.01


def measure(corner):
    corner.run("top", timeout_s=LONG_RUN_S, tone_start=TONE_START)
    vectors = corner.raw("top.raw")
    result = search_result(corner, vectors)
    t, rfin, rfout = vectors["time"], vectors["v(rfin)"], across_load(vectors)
    start = result.done + SETTLE
    stop = start + WINDOW
    if stop > TONE_START:
        raise SpiceError(f"DONE at {result.done * 1e6:.3g} us leaves no settled window before the tone "
                         f"at {TONE_START * 1e6:.3g} us")
    check_settled(corner, vectors, start, stop, (PERIOD, 1 / FREQUENCY))

    # what the tone's fit picks up from the clock and the logic alone, over the last such stretch
    quiet = tone_amplitude(t, rfout, FREQUENCY, TONE_START - TONE_WINDOW, TONE_START)

    # the tone must be on across the whole window
    tone_start = TONE_START + TONE_LEAD
    tone_stop = tone_start + TONE_WINDOW
    if tone_stop > t[-1]:
        raise SpiceError(f"the run ends at {t[-1] * 1e6:.4g} us, before the tone's window closes")
    edge = 8 / FREQUENCY
    first = tone_amplitude(t, rfin, FREQUENCY, tone_start, tone_start + edge)
    last = tone_amplitude(t, rfin, FREQUENCY, tone_stop - edge, tone_stop)
    if abs(first - last) > 0.01 * max(first, last):
        raise SpiceError(f"the input tone is {first * 1e3:.3g} mV at the window's start and {last * 1e3:.3g} mV at its end")

    gain = tone_gain_db(t, rfin, rfout, FREQUENCY, tone_start, tone_stop)
    tone = tone_amplitude(t, rfout, FREQUENCY, tone_start, tone_stop)
    emit(code=result.code, cycles=result.cycles, done_us=result.done * 1e6, tone_gain_db=gain,
         rfout_tone_mv=tone * 1e3, rfout_quiet_mv=quiet * 1e3)
    if quiet > SPUR_LIMIT * tone:
        raise SpiceError(f"RFOUT holds {quiet * 1e3:.3g} mV at {FREQUENCY / 1e6:g} MHz without the tone, "
                         f"against {tone * 1e3:.3g} mV with it")


main(measure)

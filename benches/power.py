from siblna_bench import LONG_RUN_S, PERIOD, SETTLE, check_settled, emit, main, search_result
from siblna_meas.power import mean_power
from siblna_meas.spice import SpiceError

WINDOW = 0.5e-6


def measure(corner):
    corner.run("power", timeout_s=LONG_RUN_S)
    vectors = corner.raw("power.raw")
    result = search_result(corner, vectors)
    t = vectors["time"]
    start = result.done + SETTLE
    stop = start + WINDOW
    if stop > t[-1]:
        raise SpiceError(f"DONE at {result.done * 1e6:.3g} us leaves no settled window before {t[-1] * 1e6:.3g} us")

    power = mean_power(t, vectors["i(vsupply)"], corner.vdd, start, stop)
    emit(code=result.code, power_mw=power * 1e3)
    check_settled(corner, vectors, start, stop, (PERIOD,))


main(measure)

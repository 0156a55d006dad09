from siblna_bench import emit, main, trim
from siblna_meas.rf import s11_max


def measure(corner):
    code = trim(corner).code
    corner.run("s11", code=code)
    vectors = corner.raw("s11.raw")

    # with a 50 ohm source of EMF vs, S11 = 2 v(RFIN) / vs - 1
    s11 = 2 * vectors["v(rfin)"] / vectors["v(source)"] - 1
    worst, frequency = s11_max(vectors["frequency"], s11)
    emit(code=code, s11_max_db=worst, s11_max_freq_mhz=frequency / 1e6)


main(measure)

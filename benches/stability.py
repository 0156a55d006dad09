from siblna_bench import emit, main, trim
from siblna_meas.rf import rollett, s_from_ngspice


def measure(corner):
    code = trim(corner).code
    corner.run("stability", code=code)
    vectors = corner.raw("stability.raw")

    worst = rollett(vectors["frequency"], s_from_ngspice(vectors))
    emit(code=code, k_min=worst.k_min, k_min_freq_mhz=worst.k_min_frequency / 1e6,
         delta_max=worst.delta_max, delta_max_freq_mhz=worst.delta_max_frequency / 1e6)


main(measure)

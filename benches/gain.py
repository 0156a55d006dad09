from siblna_bench import emit, main, trim
from siblna_meas.rf import across_load, gain_at_db, gain_db

FREQUENCY = 666e6


def measure(corner):
    code = trim(corner).code
    corner.run("gain", code=code)

    figures = {"code": code}
    for raw, prefix in (("gain_trimmed.raw", ""), ("gain_untrimmed.raw", "untrimmed_")):
        vectors = corner.raw(raw)
        frequency, rfin = vectors["frequency"], vectors["v(rfin)"]
        out1, rfout = across_load(vectors, "v(xdut.out1)"), across_load(vectors)
        figures[prefix + "gain_min_db"], figures[prefix + "gain_max_db"] = gain_db(frequency, rfout, rfin)
        figures[prefix + "core_gain_db"] = gain_at_db(frequency, out1, rfin, FREQUENCY)
        figures[prefix + "buffer_gain_db"] = gain_at_db(frequency, rfout, out1, FREQUENCY)
    emit(**figures)


main(measure)

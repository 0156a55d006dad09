import numpy as np

from model import SLOPE, TONES, WINDOW, model_two_tone, transistor_blocks
from siblna_bench import emit, main, trim
from siblna_meas.spice import SpiceError
from siblna_meas.tone import tone_amplitude
from siblna_meas.twotone import im3_slope, intercept, line_at, spectrum, tone_emf

COMPRESSION_LEVELS = (-40, -24, -21, -18, -15, -12, -9)
COMPRESSION_WINDOW = (20e-9, 60e-9)


def im3_dbc(tones, node):
    """Lower IM3 product against the lower tone at one node, in dB."""
    lines_f, lines = spectrum(tones["time"], np.real(tones[node]), *TONES, *WINDOW)
    return 20 * np.log10(line_at(lines_f, lines, 2 * TONES[0] - TONES[1]) / line_at(lines_f, lines, TONES[0]))


def transistor_two_tone(corner, code, levels):
    intercepts, products = [], []
    for level in levels:
        corner.run("two_tone", timeout_s=7200, code=code, level_dbm=level)
        tones = corner.raw("two_tone.raw")
        (corner.dir / "two_tone.raw").rename(corner.dir / f"two_tone_{level:g}.raw")
        lines_f, lines = spectrum(tones["time"], np.real(tones["v(rfout)"]), *TONES, *WINDOW)
        iip3, _, im3 = intercept(level, lines_f, lines, *TONES)
        intercepts.append(iip3)
        products.append(im3)
        print(f"transistors at {level:g} dBm: IM3 against the tone {im3_dbc(tones, 'v(xdut.xcore.g)'):.2f} dB at "
              f"the gate, {im3_dbc(tones, 'v(xdut.out1)'):.2f} dB at OUT1, {im3_dbc(tones, 'v(rfout)'):.2f} dB at RFOUT")
    slope = im3_slope(levels, products)
    return intercepts, slope


def compression_point(corner, code):
    """Available input power at which the 666 MHz gain from the source EMF has fallen by 1 dB."""
    corner.run("compression", timeout_s=7200, code=code, level_dbm=COMPRESSION_LEVELS[0])
    gains = []
    for level in COMPRESSION_LEVELS:
        vectors = corner.raw(f"compression_{level}.raw")
        amplitude = tone_amplitude(np.real(vectors["time"]), np.real(vectors["v(rfout)"]), TONES[0],
                                   *COMPRESSION_WINDOW)
        gains.append(20 * np.log10(amplitude / tone_emf(level)))
    drop = gains[0] - np.array(gains)
    for index in range(1, len(drop)):
        print(f"compression at {COMPRESSION_LEVELS[index]} dBm: {drop[index]:.3f} dB")
        if drop[index] >= 1:
            low, high = COMPRESSION_LEVELS[index - 1], COMPRESSION_LEVELS[index]
            return float(np.interp(1, [drop[index - 1], drop[index]], [low, high]))
    raise SpiceError(f"the gain fell by only {drop[-1]:.2f} dB at {COMPRESSION_LEVELS[-1]} dBm")


def measure(corner):
    code = trim(corner).code
    values, noise, transistors = transistor_blocks(corner, code)
    _, levels, model_intercepts, model_slope, _ = model_two_tone(corner, values, noise)
    intercepts, slope = transistor_two_tone(corner, code, levels)
    print(f"transistors, two tones at {levels[0]:g} and {levels[1]:g} dBm: IIP3 {intercepts[0]:.2f} and "
          f"{intercepts[1]:.2f} dBm, IM3 slope {slope:.3f}")
    p1db = compression_point(corner, code)
    emit(code=code, level_dbm=levels[0], transistor_iip3_dbm=intercepts[0], model_iip3_dbm=model_intercepts[0],
         model_excess_db=model_intercepts[0] - intercepts[0], transistor_im3_slope=slope,
         model_im3_slope=model_slope, p1db_dbm=p1db, clip_gate_mv=transistors["clip_mv"])
    if not SLOPE[0] <= slope <= SLOPE[1]:
        raise SpiceError(f"the transistors' IM3 rises {slope:.3g} dB per dB, not near 3")


main(measure)

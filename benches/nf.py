import os

from siblna_bench import LONG_RUN_S, ROOT, emit, main, trim
from siblna_meas.netlist import group_devices, instances, wiring_resistors
from siblna_meas.noise import at, band_noise_figure_db, contributors, device_noise, noise_figure_db, printed_noise
from siblna_meas.rf import across_load
from siblna_meas.spice import SpiceError

FREQUENCY = 666e6
SOURCE = "rsource"
LISTED = 8
# every wiring term of at least this much F is listed on its own
WIRING_LISTED = 0.005


def held_code():
    """A code that the corner holds in place of the trim (held_code in its params), or None."""
    value = os.environ.get("SIGNOFF_HELD_CODE", os.environ.get("SIGNOFF_held_code"))
    if value is None:
        return None
    code = int(value)
    if not 0 <= code <= 63:
        raise SpiceError(f"held code {code} is outside 0 to 63")
    return code


def measure(corner):
    code = held_code()
    if code is None:
        code = trim(corner).code
    else:
        print(f"code {code} held, no trim")
    log = corner.run("nf", timeout_s=LONG_RUN_S, code=code)
    frequency, densities = printed_noise(log)
    ac = corner.raw("nf_ac.raw")
    if abs(frequency - FREQUENCY) > 1e-9 * FREQUENCY or ac["frequency"].size != 1:
        raise SpiceError(f"noise and gain must be taken at {FREQUENCY:g} Hz alone")

    gain = abs(across_load(ac)[0] / ac["v(source)"][0])
    figure = noise_figure_db(densities["onoise_spectrum"], device_noise(densities)[SOURCE], gain)
    emit(code=code, nf_666_db=figure)

    # band sweep, which must agree with the single point at 666 MHz
    frequency, band = band_noise_figure_db(corner.raw("nf_band.raw"), SOURCE)
    band_666 = at(frequency, band, FREQUENCY)
    if abs(band_666 - figure) > 0.01:
        raise SpiceError(f"the band sweep gives {band_666:.3f} dB at 666 MHz against {figure:.3f} dB")
    emit(nf_band_max_db=band.max())

    # an extracted cell has one device a finger, so devices that share their nets are summed,
    # and a resistance extraction's wiring is summed by net
    text = corner.netlist.read_text() + (ROOT / "spice/siblna.spice").read_text()
    cells, wiring = instances(text), wiring_resistors(text)
    excess = 10 ** (figure / 10) - 1
    shares = contributors(densities, SOURCE, count=None,
                          group=lambda noise: group_devices(noise, cells, "siblna", wiring))
    if any(wiring.values()):
        terms = [(device, share * excess) for device, share in shares if " wiring of " in f" {device}"]
        emit(wiring_f=sum(added for _, added in terms))
        for device, added in terms:
            if added >= WIRING_LISTED:
                print(f"wiring term {device}: {added:.4f} of F")
    for device, share in shares[:LISTED]:
        print(f"contributor {device}: {share:.3f} of F - 1 ({share * excess:.3g})")


main(measure)

from siblna_bench import ROOT, emit, main, trim
from siblna_meas.netlist import group_devices, instances
from siblna_meas.noise import at, band_noise_figure_db, contributors, device_noise, noise_figure_db, printed_noise
from siblna_meas.rf import across_load
from siblna_meas.spice import SpiceError

FREQUENCY = 666e6
SOURCE = "rsource"


def measure(corner):
    code = trim(corner).code
    log = corner.run("nf", code=code)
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

    # an extracted cell has one device a finger, so devices that share their nets are summed
    cells = instances(corner.netlist.read_text() + (ROOT / "spice/siblna.spice").read_text())
    excess = 10 ** (figure / 10) - 1
    for device, share in contributors(densities, SOURCE, group=lambda noise: group_devices(noise, cells, "siblna")):
        print(f"contributor {device}: {share:.3f} of F - 1 ({share * excess:.3g})")


main(measure)

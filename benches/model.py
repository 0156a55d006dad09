import math
import os

from siblna_bench import ROOT, emit, main, trim
from siblna_meas import model as fit
from siblna_meas.netlist import instances
from siblna_meas.noise import device_noise, noise_figure_db, printed_noise
from siblna_meas.spice import SpiceError, run
from siblna_meas.twotone import im3_slope, intercept, line_dbm, spectrum

TONES = (666e6, 676e6)
# level pairs tried in turn until IM3 rises near 3 dB per dB
LEVEL_PAIRS = ((-35.0, -30.0), (-45.0, -40.0), (-55.0, -50.0))
WINDOW = (100e-9, 300e-9)
SLOPE = (2.7, 3.3)
OSDI = ROOT / "build/model/siblna.osdi"


def transistor_blocks(corner, code):
    """Runs the block measurements at the trimmed code and fits the model's parameters."""
    log = corner.run("model", code=code)
    op = {name: float(value) for name, value in
          (line.split(" = ") for line in log.splitlines() if line.startswith("op_"))}
    raw = {name: corner.raw(f"model_{name}.raw") for name in
           ("closed", "closed_gate", "closed_out1", "closed_rfout", "dc_gate", "dc_out1", "dc_rfout",
            "ac_input", "ac_out1", "ac_gate")}
    values = fit.parameters(op["op_gate_v"], raw["dc_gate"], raw["dc_out1"], raw["dc_rfout"],
                            raw["ac_input"], raw["ac_out1"], raw["ac_gate"])

    closed = raw["closed"]
    gain = abs(fit.point(closed, "v(rfout)") / fit.point(closed, "v(rfin)"))
    emf_gain = abs(fit.point(closed, "v(rfout)") / fit.point(closed, "v(source)"))

    frequency, densities = printed_noise(log)
    if abs(frequency - fit.FREQUENCY) > 1e-9 * fit.FREQUENCY:
        raise SpiceError(f"noise printed at {frequency:g} Hz, not at {fit.FREQUENCY:g} Hz")
    devices = device_noise(densities)
    figure = noise_figure_db(densities["onoise_spectrum"], devices["rsource"], emf_gain)
    cells = instances(corner.netlist.read_text() + (ROOT / "spice/siblna.spice").read_text())
    groups = fit.noise_groups(devices, cells)
    transfers = {node: fit.point(raw[f"closed_{name}"], "v(rfout)")
                 for node, name in (("gate", "gate"), ("core", "out1"), ("buffer", "rfout"))}
    noise = fit.noise_sources({node: groups[node] for node in transfers}, transfers)

    clip = fit.clip_excursion(raw["dc_gate"]["v(xdut.xcore.g)"], raw["dc_gate"]["v(xdut.out1)"], op["op_gate_v"])
    return values, noise, {"gain_db": 20 * math.log10(gain), "nf_db": figure,
                           "clip_mv": clip * 1e3, "op": op, "groups": groups}


def run_model(corner, values, noise, levels):
    """Runs the compiled model at this corner's temperature with the fitted parameters."""
    link = corner.dir / "siblna.osdi"
    if not OSDI.is_file():
        raise SpiceError(f"{OSDI} is missing; run make model")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(OSDI)
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SpiceError("SIGNOFF_TEMP is unset, so the model's noise has no temperature")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    card = fit.model_card("siblna_fit", values, noise)
    (corner.dir / "model.inc").write_text(
        "* written by benches/model.py from the block measurements of this run\n"
        f".temp {temperature:g}\n"
        f".param level_dbm = {levels[0]:g}\n"
        f".csparam level_low = {levels[0]:g}\n"
        f".csparam level_high = {levels[1]:g}\n" + card)
    (corner.dir / "model_run.cir").write_text((ROOT / "benches/model_run.cir").read_text())
    return run("model_run.cir", corner.dir, timeout_s=600)


def two_tone(corner, levels):
    """IIP3 at the lower level, IM3 slope between the levels, and the lines from 600 to 740 MHz."""
    intercepts, products, rows = [], [], []
    for level, name in zip(levels, ("low", "high")):
        tones = corner.raw(f"model_tones_{name}.raw")
        lines_f, lines = spectrum(tones["time"], tones["v(rfout)"], *TONES, *WINDOW)
        iip3, _, im3 = intercept(level, lines_f, lines, *TONES)
        intercepts.append(iip3)
        products.append(im3)
        rows += [(f, level, line_dbm(a)) for f, a in zip(lines_f, lines) if 600e6 <= f <= 740e6]
    slope = im3_slope(levels, products)
    return intercepts, slope, rows


def model_two_tone(corner, values, noise):
    """Runs the model at each level pair in turn until IM3 rises near 3 dB per dB."""
    for levels in LEVEL_PAIRS:
        log = run_model(corner, values, noise, levels)
        intercepts, slope, rows = two_tone(corner, levels)
        print(f"model, two tones at {levels[0]:g} and {levels[1]:g} dBm: IIP3 {intercepts[0]:.2f} and "
              f"{intercepts[1]:.2f} dBm, IM3 slope {slope:.3f}")
        if SLOPE[0] <= slope <= SLOPE[1]:
            return log, levels, intercepts, slope, rows
    raise SpiceError(f"IM3 never rose near 3 dB per dB down to {LEVEL_PAIRS[-1][0]:g} dBm, "
                     "so the intercept cannot be extrapolated")


def measure(corner):
    code = trim(corner).code
    values, noise, transistors = transistor_blocks(corner, code)
    log, levels, intercepts, slope, rows = model_two_tone(corner, values, noise)
    with open(corner.dir / "model_spectrum.csv", "w") as table:
        table.write("frequency_hz,input_dbm,output_dbm\n")
        for f, level, power in rows:
            table.write(f"{f:.6g},{level:g},{power:.4f}\n")

    ac = corner.raw("model_ac.raw")
    gain_db = 20 * math.log10(abs(fit.point(ac, "v(rfout)") / fit.point(ac, "v(rfin)")))
    frequency, densities = printed_noise(log)
    devices = device_noise(densities)
    model_nf = noise_figure_db(densities["onoise_spectrum"], devices["rsource"],
                               abs(fit.point(ac, "v(rfout)") / fit.point(ac, "v(source)")))

    emit(code=code, iip3_dbm=intercepts[0], level_dbm=levels[0], im3_slope=slope,
         gain_error_db=abs(gain_db - transistors["gain_db"]),
         model_gain_db=gain_db, transistor_gain_db=transistors["gain_db"],
         model_nf_db=model_nf, transistor_nf_db=transistors["nf_db"],
         clip_gate_mv=transistors["clip_mv"], out1_v=transistors["op"]["op_out1_v"],
         x_v=transistors["op"]["op_x_v"], rfout_v=transistors["op"]["op_rfout_v"],
         supply_ma=-1e3 * transistors["op"]["op_supply_a"])
    for name, value in values.items():
        print(f"parameter {name}: {value:.5g}")
    for node, density in noise.items():
        print(f"noise source {node}: {density:.4g} A^2/Hz")


if __name__ == "__main__":
    main(measure)

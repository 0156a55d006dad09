import os
import shutil
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from siblna_meas import search as sar  # noqa: E402
from siblna_meas.settle import window_drift  # noqa: E402
from siblna_meas.spice import SpiceError, analysis_temperatures, read_raw, run  # noqa: E402

BENCHES = ROOT / "benches"
PERIOD = 100e-9
NOMINAL_CODE = 19

# the power-up transients on the extracted cells and the package run past 15 minutes on a
# loaded machine, so they get the bench's whole 30 minutes less room for the measurement
LONG_RUN_S = 1740

# six time constants of a bias network of up to 0.6 us
SETTLE = 3.6e-6
SETTLED_V = 1e-3

Search = namedtuple("Search", "code release done cycles")


class Corner:
    """The signoff corner and sample of this run, and a folder to simulate it in."""

    def __init__(self, directory=None, temp=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SpiceError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.temp = temp
        self.dir = Path(directory or os.environ["SIGNOFF_DIR"])
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset filetype=ascii\n")

        logic = ROOT / "build/cal/siblna_cal.vvp"
        if not logic.is_file():
            raise SpiceError(f"{logic} is missing; run make cal")
        link = self.dir / "siblna_cal.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(logic)

    def at(self, temp, label):
        """This corner at another temperature, in a folder of its own."""
        corner = Corner(self.dir / label, temp)
        corner.name = f"{self.name} at {temp:g} C"
        return corner

    def include(self, params):
        lines = [f"* written by benches/siblna_bench.py for the {self.name} corner", f".include {self.header}"]
        if self.temp is not None:
            lines += ["* after the header, so that it replaces the corner's own .temp", f".temp {self.temp:g}"]
        lines += [
            f".include {self.netlist}",
            f".include {ROOT / 'spice/siblna.spice'}",
            f".include {ROOT / 'spice/siblna_cal.spice'}",
            f".include {ROOT / 'spice/package.spice'}",
        ]
        # the reference current from the bench, which a corner of the crossings may move
        iref = os.environ.get("SIGNOFF_IREF", os.environ.get("SIGNOFF_iref", "20u"))
        lines += [f".param iref={iref}"]
        lines += [f".param {name}={value}" for name, value in params.items()]
        return "\n".join(lines) + "\n"

    def run(self, deck, timeout_s=900, **params):
        """Runs benches/DECK.cir here, completed by corner.inc, and returns its log."""
        shutil.copyfile(BENCHES / f"{deck}.cir", self.dir / f"{deck}.cir")
        (self.dir / "corner.inc").write_text(self.include(params))
        log = run(f"{deck}.cir", self.dir, timeout_s=timeout_s)
        if self.temp is not None:
            temperatures = analysis_temperatures(log)
            if not temperatures or any(abs(value - self.temp) > 1e-6 for value in temperatures):
                raise SpiceError(f"{deck}.cir ran at {temperatures} C, not at {self.temp:g} C")
        return log

    def raw(self, name):
        vectors, _ = read_raw(self.dir / name)
        return vectors


def search_result(corner, vectors):
    """Code, reset release, DONE and cycle count of a transient with the logic in d_cosim."""
    threshold = corner.vdd / 2
    try:
        t = vectors["time"]
        release = sar.first_rise(t, vectors["v(rst_n)"], threshold, "RST_N")
        done = sar.first_rise(t, vectors["v(done)"], threshold, "DONE")
        code = sar.code_from_bits([vectors[f"v(code{bit})"][-1] for bit in range(6)], corner.vdd)
    except KeyError as missing:
        raise SpiceError(f"{corner.name}: vector {missing} was not saved") from None
    except ValueError as failure:
        raise SpiceError(f"{corner.name}: {failure}, so the logic did not run its search") from None
    return Search(code, release, done, sar.cycles_to_done(release, done, PERIOD))


def trim(corner):
    """Runs the transistor search from power-up and returns where it settled."""
    corner.run("trim")
    vectors = corner.raw("trim.raw")
    if vectors["v(cal_en)"].max() < corner.vdd / 2:
        raise SpiceError(f"{corner.name}: CAL_EN never rose, so the logic did not run")
    return search_result(corner, vectors)


def check_settled(corner, vectors, start, stop, periods):
    """Prints how far the cycle means of M1's gate and OUT1 move across the window, and fails past 1 mV."""
    t = vectors["time"]
    gate = abs(window_drift(t, vectors["v(xdut.xcore.g)"], start, stop, periods))
    out1 = abs(window_drift(t, vectors["v(xdut.out1)"], start, stop, periods))
    emit(g_drift_mv=gate * 1e3, out1_drift_mv=out1 * 1e3)
    if max(gate, out1) >= SETTLED_V:
        raise SpiceError(
            f"{corner.name}: the core is not settled from {start * 1e6:.3g} to {stop * 1e6:.3g} us "
            f"(G moves {gate * 1e3:.3g} mV and OUT1 {out1 * 1e3:.3g} mV, the limit is {SETTLED_V * 1e3:g} mV)"
        )


def emit(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(measure):
    try:
        measure(Corner())
    except (SpiceError, ValueError) as failure:
        sys.exit(f"error: {failure}")

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from siblna_meas import spice
from siblna_meas.noise import (at, band_noise_figure_db, contributors, device_noise, device_of, element_totals,
                               noise_figure_db, printed_noise)

CASES = Path(__file__).parent / "cases"
RS = 50.0
GAIN = 4.0


def source_share(kelvin):
    return GAIN**2 * 4 * BOLTZMANN * kelvin * RS


def test_noiseless_amplifier_is_0_db():
    for kelvin in (290.0, 358.15):
        share = source_share(kelvin)
        assert noise_figure_db(share, share, GAIN) == pytest.approx(0.0, abs=1e-12)


def test_hot_source_gives_the_290_k_answer():
    added = source_share(290.0)
    expected = 10 * math.log10(2)
    for kelvin in (290.0, 358.15):
        share = source_share(kelvin)
        assert noise_figure_db(added + share, share, GAIN) == pytest.approx(expected, abs=1e-9)
        assert noise_figure_db(added + share, share, -GAIN * 1j) == pytest.approx(expected, abs=1e-9)

    # the plain ratio at 85 C reads low
    share = source_share(358.15)
    assert 10 * math.log10((added + share) / share) < expected - 0.4


def test_noise_figure_point_by_point():
    share = source_share(290.0)
    figure = noise_figure_db(np.array([share, 3 * share]), np.array([share, share]), GAIN)
    assert figure == pytest.approx([0.0, 10 * math.log10(3)])


def test_inconsistent_noise_is_refused():
    with pytest.raises(ValueError, match="exceeds"):
        noise_figure_db(1e-17, 2e-17, GAIN)
    with pytest.raises(ValueError, match="zero"):
        noise_figure_db(2e-17, 1e-17, 0.0)


def test_at_interpolates_within_range():
    frequency = np.array([470e6, 666e6, 862e6])
    assert at(frequency, np.array([1.0, 3.0, 7.0]), 568e6) == pytest.approx(2.0)
    assert at(frequency[::-1], np.array([7.0, 3.0, 1.0]), 764e6) == pytest.approx(5.0)
    assert at(frequency, np.array([1j, 3j, 7j]), 862e6) == pytest.approx(7j)
    with pytest.raises(ValueError, match="outside"):
        at(frequency, np.ones(3), 900e6)
    with pytest.raises(ValueError, match="outside"):
        at(frequency, np.ones(3), 400e6)


def test_per_device_names_add_in_power():
    vectors, plotname = spice.read_raw(CASES / "amp_noise_raw.txt")
    assert plotname.startswith("Noise Spectral Density Curves")
    assert {"onoise_m.x1.m1", "onoise_r.x1.rd", "onoise_rs", "onoise_rs_thermal", "inoise_spectrum"} <= set(vectors)
    parts = vectors["onoise_m.x1.m1"] + vectors["onoise_r.x1.rd"] + vectors["onoise_rs"]
    assert np.allclose(parts, vectors["onoise_spectrum"], rtol=1e-6)


def test_noise_figure_from_ngspice_at_85_c(tmp_path):
    shutil.copy(CASES / "amp85_noise.cir", tmp_path)
    spice.run("amp85_noise.cir", tmp_path)
    noise, _ = spice.read_raw(tmp_path / "amp85_noise.raw")
    ac, _ = spice.read_raw(tmp_path / "amp85_ac.raw")

    frequency = 666e6
    total = at(noise["frequency"], noise["onoise_spectrum"], frequency)
    share = at(noise["frequency"], noise["onoise_rs"], frequency)
    gain = abs(at(ac["frequency"], ac["v(out)"], frequency))
    assert gain == pytest.approx(GAIN)
    assert share == pytest.approx(source_share(358.15), rel=1e-6)

    expected = 10 * math.log10(1 + 358.15 * 1000 / (GAIN**2 * 290 * RS))
    assert noise_figure_db(total, share, gain) == pytest.approx(expected, abs=1e-4)


def band_vectors(added_over_source, kelvin=290.0):
    frequency = np.array([470e6, 666e6, 862e6])
    share = np.full(3, source_share(kelvin))
    total = share + np.asarray(added_over_source) * source_share(290.0)
    return {"frequency": frequency, "onoise_spectrum": total, "inoise_spectrum": total / GAIN**2,
            "onoise_rsource": share}


def test_band_noise_figure_point_by_point():
    frequency, figure = band_noise_figure_db(band_vectors([0.0, 1.0, 3.0]), "rsource")
    assert frequency == pytest.approx([470e6, 666e6, 862e6])
    assert figure == pytest.approx([0.0, 10 * math.log10(2), 10 * math.log10(4)])

    # a hot source leaves the 290 K figure unchanged
    _, hot = band_noise_figure_db(band_vectors([3.0, 1.0, 0.0], kelvin=358.15), "rsource")
    assert hot == pytest.approx([10 * math.log10(4), 10 * math.log10(2), 0.0])


def test_band_noise_figure_refuses_bad_vectors():
    vectors = band_vectors([1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="onoise_rsource"):
        band_noise_figure_db({name: value for name, value in vectors.items() if name != "onoise_rsource"},
                             "rsource")
    with pytest.raises(ValueError, match="equal length"):
        band_noise_figure_db(dict(vectors, inoise_spectrum=vectors["inoise_spectrum"][:2]), "rsource")
    with pytest.raises(ValueError, match="positive"):
        band_noise_figure_db(dict(vectors, inoise_spectrum=np.zeros(3)), "rsource")


def test_band_noise_figure_from_ngspice_at_85_c(tmp_path):
    shutil.copy(CASES / "amp85_noise.cir", tmp_path)
    spice.run("amp85_noise.cir", tmp_path)
    noise, _ = spice.read_raw(tmp_path / "amp85_noise.raw")

    frequency, figure = band_noise_figure_db(noise, "rs")
    expected = 10 * math.log10(1 + 358.15 * 1000 / (GAIN**2 * 290 * RS))
    assert frequency == pytest.approx([470e6, 666e6, 862e6])
    assert figure == pytest.approx(np.full(3, expected), abs=1e-4)


# contributions printed by `print all`

def printed(rows):
    return "\n".join(f"{name} = {value:.6e}" for name, value in rows) + "\n"


KIT_ROWS = [
    ("frequency", 666e6),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8", 6.0e-18),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id", 4.0e-18),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf", 1.5e-18),
    ("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.rbpb", 0.5e-18),
    ("onoise_r.xdut.xcore.xrf.x0.rbody", 2.5e-18),
    ("onoise_r.xdut.xcore.xrf.x0.rbody_thermal", 2.5e-18),
    ("onoise_r.xdut.xcore.xrf.x0.rhead", 0.5e-18),
    ("onoise_r.xdut.xcore.xrf.x0.rhead_thermal", 0.5e-18),
    ("onoise.m.xdut.xbc0.x0.msky130_fd_pr__nfet_01v8", 1.0e-20),
    ("onoise.m.xdut.xbc0.x0.msky130_fd_pr__nfet_01v8.id", 1.0e-20),
    ("onoise_rsource", 5.0e-18),
    ("onoise_rsource_thermal", 5.0e-18),
    ("onoise_spectrum", 14.01e-18),
]


def test_devices_gather_their_parts_and_kit_elements():
    frequency, densities = printed_noise(printed(KIT_ROWS))
    assert frequency == 666e6
    devices = device_noise(densities)
    assert devices == pytest.approx({"xdut.xcore.xm1": 6e-18, "xdut.xcore.xrf": 3e-18, "xdut.xbc0.x0": 1e-20,
                                     "rsource": 5e-18})
    assert device_of("m.x1.m1") == "x1.m1"
    # a standard cell's transistors keep their own names
    assert device_of("m.xdut.xbc0.x0.msky130_fd_pr__nfet_01v8") == "xdut.xbc0.x0"
    assert device_of("r.xdut.xcore.xrl.x0.rbody") == "xdut.xcore.xrl"
    # Magic names the first finger of an extracted cell X0, which is no kit cell's inner part
    assert device_of("m.xbuf.x0.msky130_fd_pr__nfet_01v8") == "xbuf.x0"
    assert device_of("rsource") == "rsource"


@pytest.mark.parametrize("order", [1, -1])
def test_contributors_ranked_by_share_of_f_minus_1(order):
    _, densities = printed_noise(printed(KIT_ROWS[::order]))
    ranked = contributors(densities, "rsource", count=2)
    assert [device for device, _ in ranked] == ["xdut.xcore.xm1", "xdut.xcore.xrf"]
    assert [share for _, share in ranked] == pytest.approx([6 / 9.01, 3 / 9.01])



def test_grouped_contributors_sum_before_ranking():
    _, densities = printed_noise(printed(KIT_ROWS))

    def pair(noise):
        merged = {"rf and buffer": noise["xdut.xcore.xrf"] + noise["xdut.xbc0.x0"]}
        merged.update({name: value for name, value in noise.items() if name not in ("xdut.xcore.xrf", "xdut.xbc0.x0")})
        return merged

    ranked = contributors(densities, "rsource", count=2, group=pair)
    assert [device for device, _ in ranked] == ["xdut.xcore.xm1", "rf and buffer"]
    assert [share for _, share in ranked] == pytest.approx([6 / 9.01, 3.01 / 9.01])

def test_divider_shares_through_ngspice(tmp_path):
    shutil.copy(CASES / "divider_noise.cir", tmp_path)
    frequency, densities = printed_noise(spice.run("divider_noise.cir", tmp_path))
    assert frequency == pytest.approx(666e6)
    assert device_noise(densities)["r2"] == pytest.approx(4 * BOLTZMANN * 300.15 * 100, rel=1e-5)
    ranked = contributors(densities, "rs")
    assert ranked == [("r2", pytest.approx(100 / 109.375, rel=1e-5)), ("r1", pytest.approx(9.375 / 109.375, rel=1e-5))]


def test_mos_parts_from_stored_log():
    frequency, densities = printed_noise((CASES / "mos_noise.log").read_text())
    assert frequency == 1e6
    assert element_totals(densities)["m.x1.m1"] == pytest.approx(1.175063e-16)
    assert set(device_noise(densities)) == {"x1.m1", "x1.rd", "d1", "rs"}
    assert contributors(densities, "rs")[0] == ("x1.m1", pytest.approx(1.175063 / (1.199222 - 0.003137591), rel=1e-5))


def test_broken_noise_print_is_refused():
    good = printed(KIT_ROWS)
    with pytest.raises(ValueError, match="garbled"):
        printed_noise(good.replace("onoise_rsource = 5.000000e-18", "onoise_rsource = 5.0x-18"))
    with pytest.raises(ValueError, match="garbled"):
        printed_noise(good + "onoise_rload =\n")
    with pytest.raises(ValueError, match="twice"):
        printed_noise(good + "onoise_rsource = 5.000000e-18\n")
    with pytest.raises(ValueError, match="onoise_spectrum"):
        printed_noise(printed(KIT_ROWS[:-1]))
    with pytest.raises(ValueError, match="no frequency"):
        printed_noise(printed(KIT_ROWS[1:]))
    with pytest.raises(ValueError, match="more than one frequency"):
        printed_noise(printed(KIT_ROWS[:1]) + good)

    # a lost part, and a lost element
    _, densities = printed_noise(good.replace("id = 4.000000e-18", "id = 2.000000e-18"))
    with pytest.raises(ValueError, match="parts of m.xdut.xcore.xm1"):
        device_noise(densities)
    _, densities = printed_noise(printed([row for row in KIT_ROWS if "xrf" not in row[0]]))
    with pytest.raises(ValueError, match="not onoise_spectrum"):
        device_noise(densities)
    _, densities = printed_noise(good)
    with pytest.raises(ValueError, match="rsrc"):
        contributors(densities, "rsrc")

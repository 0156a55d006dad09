import numpy as np
import pytest

from siblna_meas import model as fit


def test_taylor_recovers_a_polynomial():
    x = np.linspace(0.74, 0.86, 121)
    u = x - 0.8
    y = 1.5 - 9.5 * u - 38 * u**2 + 110 * u**3 + 2000 * u**5
    assert fit.taylor(x, y, 0.8) == pytest.approx((-9.5, -38, 110), rel=1e-6)


def test_taylor_needs_the_sweep_on_both_sides():
    x = np.linspace(0.79, 0.86, 71)
    with pytest.raises(ValueError, match="does not reach"):
        fit.taylor(x, x**2, 0.8)


def test_clip_excursion_finds_where_gain_halves():
    x = np.linspace(0.74, 0.86, 121)
    y = np.minimum(1.8, 1.5 - 10 * (x - 0.8))
    assert fit.clip_excursion(x, y, 0.8) == pytest.approx(0.03, abs=0.0015)


def test_noise_groups_by_node():
    cells = {
        "siblna": {"xcore": ("lna_core", []), "xbuf": ("rf_buffer", []), "xdac": ("bias_dac", [])},
        "lna_core": {"x592": ("sky130_fd_pr__res_high_po_5p73", ["f", "out1", "vss"]),
                     "x211": ("sky130_fd_pr__res_high_po_1p41", ["g", "vb", "vss"]),
                     "x10": ("sky130_fd_pr__nfet_01v8", ["x", "g", "vss", "vss"])},
        "rf_buffer": {"x1": ("sky130_fd_pr__nfet_01v8", ["vdd", "out1", "rfout", "rfout"])},
        "bias_dac": {"x3": ("sky130_fd_pr__nfet_01v8", ["vb", "vb", "vss", "vss"])},
    }
    devices = {"xdut.xcore.x592": 1.0, "xdut.xcore.x211": 2.0, "xdut.xcore.x10": 4.0,
               "xdut.xbuf.x1": 8.0, "xdut.xdac.x3": 16.0, "rsource": 32.0, "rmixer": 64.0}
    assert fit.noise_groups(devices, cells) == {"rf": 1.0, "gate": 18.0, "core": 4.0, "buffer": 8.0}


def test_noise_from_an_unknown_top_level_part_is_refused():
    with pytest.raises(ValueError, match="neither"):
        fit.noise_groups({"rstray": 1.0}, {"siblna": {}})


def test_model_card_lists_every_parameter():
    card = fit.model_card("lna", {"gm1": 0.09, "rf": 353.0}, {"gate": 1e-24, "core": 2e-21, "buffer": 3e-21})
    assert card.splitlines()[0] == ".model lna siblna"
    assert "+ gm1=0.09" in card and "+ nbuffer=3e-21" in card

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from siblna_meas import spice
from siblna_meas.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def copy_case(name, directory):
    return Path(shutil.copy(CASES / name, directory))


# log parsing

def test_figures_reads_meas_and_echo_lines():
    found = spice.figures((CASES / "meas_control.log").read_text())
    assert found["gain_db"] == pytest.approx(-1.714492e-04)
    assert found["f3db"] == pytest.approx(1.5878e05)
    assert found["gmin"] == pytest.approx(-55.9636)


def test_figures_takes_first_number_and_ignores_summary_lines():
    found = spice.figures((CASES / "meas_rc.log").read_text())
    assert found == {"vpk": pytest.approx(1.926913e-01), "vavg": pytest.approx(2.485164e-02)}


def test_figures_skips_failed_values():
    text = "gain_db = failed\nnf_db = nan\ns11_db = -1.2e+01\n"
    assert spice.figures(text) == {"s11_db": -12.0}
    assert spice.failed_names(text) == {"gain_db", "nf_db"}


def test_require_names_each_failed_and_missing_figure():
    text = (CASES / "meas_rc.log").read_text()
    assert spice.require(text, ["vpk"]) == {"vpk": pytest.approx(0.1926913)}
    with pytest.raises(SpiceError, match=r"tcross \(failed\), ripple \(missing\)"):
        spice.require(text, ["vpk", "tcross", "ripple"])
    with pytest.raises(SpiceError, match=r"gain_db \(failed\)"):
        spice.require("gain_db             =  failed\n", ["gain_db"])


def test_error_lines_found_in_log():
    lines = spice.error_lines((CASES / "meas_rc.log").read_text())
    assert lines[0].startswith("Error: measure  tcross")
    assert spice.error_lines((CASES / "meas_control.log").read_text()) == []
    assert spice.error_lines("code_error_lsb = 0\n") == []
    assert spice.error_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


# raw files

def test_read_raw_complex_ac():
    vectors, plotname = spice.read_raw(CASES / "rc_ac_raw.txt")
    assert plotname == "AC Analysis"
    assert set(vectors) == {"frequency", "v(in)", "v(out)"}
    assert vectors["frequency"].dtype == float
    assert vectors["v(out)"].dtype == complex
    expected = 1 / (1 + 2j * np.pi * vectors["frequency"] * 1e3 * 1e-9)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)


def test_read_raw_real_transient():
    vectors, plotname = spice.read_raw(CASES / "rc_tran_raw.txt")
    assert plotname == "Transient Analysis"
    assert set(vectors) == {"time", "v(out)", "i(vs)"}
    assert vectors["time"].size == 60
    assert np.all(np.diff(vectors["time"]) > 0)


def test_read_raw_chooses_plot():
    _, plotname = spice.read_raw(CASES / "rc_multi_raw.txt")
    assert plotname == "AC Analysis"
    vectors, plotname = spice.read_raw(CASES / "rc_multi_raw.txt", plot="transient")
    assert plotname == "Transient Analysis"
    assert "time" in vectors
    with pytest.raises(SpiceError, match="noise"):
        spice.read_raw(CASES / "rc_multi_raw.txt", plot="noise")


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="absent_raw.txt: raw file not found"):
        spice.read_raw(tmp_path / "absent_raw.txt")


def test_read_raw_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("\n")
    with pytest.raises(SpiceError, match="empty.raw: raw file is empty"):
        spice.read_raw(path)


def test_read_raw_truncated_file(tmp_path):
    text = (CASES / "rc_ac_raw.txt").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(SpiceError, match=r"cut.raw: .*truncated \(4 of 7 points\)"):
        spice.read_raw(path)
    path.write_text(text[: text.index("Values:")])
    with pytest.raises(SpiceError, match="cut.raw: .*no Values"):
        spice.read_raw(path)


def test_read_raw_garbled_file(tmp_path):
    text = (CASES / "rc_tran_raw.txt").read_text()
    path = tmp_path / "bad.raw"
    path.write_text(text.replace("e-07\n", "e-07x\n", 1))
    with pytest.raises(SpiceError, match="bad.raw: .*garbled value"):
        spice.read_raw(path)
    path.write_text("Circuit: not a raw file\n")
    with pytest.raises(SpiceError, match="bad.raw: not an ngspice raw file"):
        spice.read_raw(path)
    path.write_text(text.replace("Values:", "Binary:"))
    with pytest.raises(SpiceError, match="bad.raw: binary raw file"):
        spice.read_raw(path)


# running ngspice

def test_run_writes_log_and_raw(tmp_path):
    deck = copy_case("attenuator_sp.cir", tmp_path)
    text = spice.run(deck.name, tmp_path)
    assert (tmp_path / "attenuator_sp.log").read_text() == text
    vectors, plotname = spice.read_raw(tmp_path / "attenuator_sp_raw.txt")
    assert plotname == "SP Analysis"
    assert {"s_1_1", "s_1_2", "s_2_1", "s_2_2"} <= set(vectors)


def test_run_fails_on_nonzero_exit(tmp_path):
    deck = copy_case("broken.cir", tmp_path)
    with pytest.raises(SpiceError, match=r"broken.cir: ngspice exited with status 1"):
        spice.run(deck, tmp_path)
    assert "could not find a valid modelname" in (tmp_path / "broken.log").read_text()


def test_run_fails_on_error_line_with_zero_exit(tmp_path):
    deck = copy_case("meas_rc.cir", tmp_path)
    with pytest.raises(SpiceError, match=r"reported errors[^$]*Error: measure  tcross"):
        spice.run(deck, tmp_path)


def test_run_fails_on_missing_deck(tmp_path):
    with pytest.raises(SpiceError, match="absent.cir: deck not found"):
        spice.run("absent.cir", tmp_path)


def test_run_fails_on_timeout(tmp_path):
    deck = copy_case("slow.cir", tmp_path)
    with pytest.raises(SpiceError, match=r"slow.cir: ngspice did not finish within 1 s"):
        spice.run(deck, tmp_path, timeout_s=1)
    assert (tmp_path / "slow.log").exists()


# command line

def test_command_prints_figures(capsys):
    assert spice.main(["figures", str(CASES / "meas_control.log"), "gain_db", "f3db"]) == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = -0.0001714492", "f3db = 158780"]


def test_command_fails_on_missing_figure():
    command = [sys.executable, "-m", "siblna_meas.spice", "figures", str(CASES / "meas_rc.log"), "vpk", "tcross"]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 1
    assert "tcross (failed)" in finished.stderr
    assert finished.stdout == ""


def test_command_fails_on_missing_log(tmp_path, capsys):
    assert spice.main(["figures", str(tmp_path / "absent.log"), "vpk"]) == 1
    assert "absent.log: cannot read log" in capsys.readouterr().err


def test_analysis_temperatures_in_order(tmp_path):
    text = "Doing analysis at TEMP = -30.000000 and TNOM = 27.000000\nx = 1\n Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    assert spice.analysis_temperatures(text) == [-30.0, 85.0]
    assert spice.analysis_temperatures("Doing analysis at TEMP = \n") == []

    shutil.copy(CASES / "amp85_noise.cir", tmp_path)
    assert set(spice.analysis_temperatures(spice.run("amp85_noise.cir", tmp_path))) == {85.0}

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc/datasheet.py"
specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# values.csv

def test_values_by_row_and_place(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "nf,tt,3.5,dB,schematic\nnf,fast,4.0,dB,schematic\n"
                 "gain_mismatch_min,tt sample 2,15.6,dB,schematic\n")
    assert datasheet.read_values(path) == {"nf": {"tt": 3.5, "fast": 4.0}, "gain_mismatch_min": {"tt sample 2": 15.6}}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nnf,tt,3.5\n", "header"),
    (HEADER + "nf,tt,low,dB,schematic\n", "not a number"),
    (HEADER + "nf,tt,nan,dB,schematic\n", "not finite"),
    (HEADER + "nf,tt,3.5,dB,schematic\nnf,tt,3.6,dB,schematic\n", "twice"),
    (HEADER, "no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# results table

SPEC = {"name": "iip3", "figure": "model.iip3_dbm", "min": -12, "unit": "dBm",
        "about": "IIP3 at 666 MHz, two tones on the Verilog-A model"}


def test_row_missing_from_the_run_reads_not_run(tmp_path):
    statuses = {SPEC["about"]: "not measured"}
    line = datasheet.spec_line(SPEC, {}, statuses, tmp_path, set())
    assert line[1] == "at least -12 dBm"
    assert line[2:5] == ["not run"] * 3
    assert line[6:] == ["Verilog-A model", "not run"]


def test_row_with_figures_names_its_netlist(tmp_path):
    spec = {"name": "nf", "figure": "nf.nf_666_db", "max": 4.5, "unit": "dB", "about": "noise figure"}
    for corner in ("tt", "slow"):
        write(tmp_path / f"spec/nf/{corner}/cells.spice",
              "* The cells of bench nf\n* lna_core, extracted by Magic\n.subckt lna_core A\n.ends\n* strongarm\n")
    values = {"nf": {"tt": 3.51, "slow": 3.0}}
    line = datasheet.spec_line(spec, values, {"noise figure": "met on the schematic"}, tmp_path, {"lna_core"})
    assert line[2:5] == ["3.51", "3.00", "not run"]
    assert line[6:] == ["extracted layout", "met"]


def test_stretch_status_is_kept():
    assert datasheet.status_words("missed on the schematic (stretch)") == "missed (stretch)"
    with pytest.raises(datasheet.DatasheetError, match="not understood"):
        datasheet.status_words("waived")


@pytest.mark.parametrize("lines, expected", [
    (["* lna_core, extracted by Magic", "* rf_buffer, extracted by Magic", "* strongarm"], "extracted layout"),
    (["* lna_core", "* rf_buffer", "* strongarm"], "schematic"),
])
def test_netlist_source(tmp_path, lines, expected):
    write(tmp_path / "cells.spice", "* The cells of bench gain\n" + "\n".join(lines) + "\n")
    assert datasheet.netlist_source(tmp_path, {"lna_core", "rf_buffer"}) == expected


def test_partly_extracted_netlist_fails(tmp_path):
    write(tmp_path / "cells.spice", "* lna_core, extracted by Magic\n* rf_buffer\n")
    with pytest.raises(datasheet.DatasheetError, match="only lna_core"):
        datasheet.netlist_source(tmp_path, {"lna_core", "rf_buffer"})


def test_table_goes_between_the_markers():
    text = f"intro\n{datasheet.BEGIN}\nold table\n{datasheet.END}\nafter\n"
    result = datasheet.with_table(text, "| new |", "OPEN")
    assert result.startswith("intro\n" + datasheet.BEGIN)
    assert "| new |" in result and "old table" not in result
    assert result.endswith(datasheet.END + "\nafter\n")
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.with_table("intro\n", "| new |", "OPEN")


# model spectrum

SPECTRUM = "frequency_hz,input_dbm,output_dbm\n"


def test_spectrum_by_input_level(tmp_path):
    path = write(tmp_path / "model_spectrum.csv", SPECTRUM + "656e6,-20,-50\n666e6,-20,-17\n676e6,-20,-17.1\n"
                 "666e6,-30,-27\n676e6,-30,-27.1\n")
    levels = datasheet.read_spectrum(path)
    assert sorted(levels) == [-30.0, -20.0]
    frequency, output = levels[-20.0]
    assert list(frequency) == [656e6, 666e6, 676e6]
    assert list(output) == [-50, -17, -17.1]


def test_missing_spectrum_says_so(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model bench has not run"):
        datasheet.read_spectrum(tmp_path / "model_spectrum.csv")


@pytest.mark.parametrize("text, message", [
    ("frequency,input,output\n666e6,-20,-17\n", "header"),
    (SPECTRUM + "666e6,-20\n", "three numbers"),
    (SPECTRUM + "666e6,-20,loud\n", "three numbers"),
    (SPECTRUM + "666e6,-20,-17\n", "676 MHz"),
    (SPECTRUM, "no spectral lines"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_spectrum(write(tmp_path / "model_spectrum.csv", text))

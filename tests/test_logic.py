import os
import subprocess
import sys
from pathlib import Path

import pytest

from siblna_meas.logic import printed_counts

ROOT = Path(__file__).resolve().parents[1]

PRINTED = """FAIL threshold 5: code 3, reference 5
searches = 385
failures = 2
siblna_cal_tb.sv:313: $finish called at 679151000 (1ps)
"""


def test_figures_are_read_by_name():
    assert printed_counts(PRINTED, ("failures", "searches")) == {"failures": 2, "searches": 385}
    assert printed_counts("failures = 0\n", ("failures",)) == {"failures": 0}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="reset_unknowns missing"):
        printed_counts(PRINTED, ("failures", "reset_unknowns"))
    with pytest.raises(ValueError, match="failures missing"):
        printed_counts("", ("failures",))


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(ValueError, match="not a whole number"):
        printed_counts("failures = x\n", ("failures",))
    with pytest.raises(ValueError, match="not a whole number"):
        printed_counts("failures = 1.5\n", ("failures",))
    with pytest.raises(ValueError, match="not a whole number"):
        printed_counts("failures =\n", ("failures",))
    with pytest.raises(ValueError, match="printed 2 times"):
        printed_counts("failures = 0\nfailures = 3\n", ("failures",))


def test_bench_refuses_to_run_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    finished = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    assert finished.returncode != 0
    assert "SIGNOFF_DIR" in finished.stderr
    assert "failures =" not in finished.stdout

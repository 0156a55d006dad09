import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from siblna_meas.logic import printed_counts  # noqa: E402

RTL = ROOT / "rtl/siblna_cal.sv"
TESTBENCHES = ROOT / "benches/logic"
TIMEOUT_S = 600

FIGURES = {
    "siblna_cal_tb": ("searches", "checks", "worst_error_lsb", "worst_cycles", "failures"),
    "siblna_cal_reset_tb": ("reset_samples", "reset_unknowns"),
}

# a testbench that ran no search or took no sample has measured nothing
RAN = ("searches", "checks", "reset_samples")


class BenchError(RuntimeError):
    pass


def tools():
    # vvp must come from the installation that compiled the file, and more than
    # one Icarus is installed, so take the vvp that sits beside iverilog
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise BenchError("iverilog not found on PATH")
    runner = Path(compiler).resolve().parent / "vvp"
    if not runner.is_file():
        raise BenchError(f"no vvp beside {compiler}")
    return compiler, str(runner)


def execute(command, folder, log):
    try:
        finished = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} did not finish within {TIMEOUT_S} s") from None
    with log.open("a") as handle:
        handle.write(f"$ {' '.join(command)}\n{finished.stdout}")
    if finished.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {finished.returncode} (log in {log})")
    return finished.stdout


def simulate(top, folder, compiler, runner):
    compiled = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    log.write_text("")
    execute([compiler, "-V"], folder, log)
    execute([compiler, "-g2012", "-Wall", "-o", str(compiled), "-s", top, str(RTL), str(TESTBENCHES / f"{top}.sv")],
            folder, log)
    output = execute([runner, "-n", str(compiled)], folder, log)

    for line in output.splitlines():
        if " = " not in line:
            print(line, file=sys.stderr)
    try:
        return printed_counts(output, FIGURES[top])
    except ValueError as problem:
        raise BenchError(f"{top}: {problem} (log in {log})") from None


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not started by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    compiler, runner = tools()

    figures = {}
    for top in FIGURES:
        figures.update(simulate(top, folder, compiler, runner))
    idle = [name for name in RAN if figures[name] <= 0]
    if idle:
        raise BenchError("nothing was checked: " + ", ".join(f"{name} = {figures[name]}" for name in idle))

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        sys.exit(f"error: {failure}")

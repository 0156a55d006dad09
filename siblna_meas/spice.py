import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """An ngspice run failed or its output is missing or unreadable."""


ERROR_START = re.compile(r"^\s*(?:Error|ERROR)\b")
ERROR_MARKERS = (
    "fatal",
    "singular matrix",
    "timestep too small",
    "no such vector",
    "unable to open input file",
    "simulation(s) aborted",
    "is not available or has zero length",
)

NAME = r"[A-Za-z_][\w.#()\[\]]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})((?:\s+[A-Za-z_]\w*\s*=\s*\S+)*)\s*$")
FAILED_VALUE = re.compile(rf"^\s*({NAME})\s*=\s*(?:failed|[-+]?nan|[-+]?inf)\b", re.IGNORECASE)
FAILED_MEAS = re.compile(rf"^\s*\.?meas(?:ure)?\s+\w+\s+({NAME})\s.*\bfailed!", re.IGNORECASE)
FAILED_MEASURE_ERROR = re.compile(rf"^\s*Error:\s+measure\s+({NAME})\s", re.IGNORECASE)
ANALYSIS_TEMPERATURE = re.compile(rf"^\s*Doing analysis at TEMP\s*=\s*({NUMBER})\b")


def error_lines(text):
    """Lines of an ngspice log that report an error."""
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if ERROR_START.match(line) or any(marker in lowered for marker in ERROR_MARKERS):
            found.append(line.strip())
    return found


def run(deck, cwd, timeout_s=600):
    """Run `ngspice -b deck` in cwd and return its combined stdout and stderr.

    A relative deck path is taken from cwd. The log is also written to
    cwd/NAME.log, NAME being the deck file name without its suffix.
    """
    cwd = Path(cwd)
    deck = Path(deck)
    deck_path = deck if deck.is_absolute() else cwd / deck
    if not deck_path.is_file():
        raise SpiceError(f"{deck_path}: deck not found")
    log_path = cwd / f"{deck.stem}.log"

    # ngspice may be built with openmp, so keep every run to one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        finished = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=cwd,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=timeout_s,
            env=environment,
        )
    except FileNotFoundError as missing:
        raise SpiceError("ngspice not found on PATH") from missing
    except subprocess.TimeoutExpired as expired:
        log_path.write_text(decode(expired.output))
        raise SpiceError(
            f"{deck.name}: ngspice did not finish within {timeout_s} s (log in {log_path})"
        ) from None

    text = decode(finished.stdout)
    log_path.write_text(text)

    errors = error_lines(text)
    shown = "".join(f"\n  {line}" for line in errors[:5])
    if finished.returncode != 0:
        raise SpiceError(
            f"{deck.name}: ngspice exited with status {finished.returncode} (log in {log_path}){shown}"
        )
    if errors:
        raise SpiceError(f"{deck.name}: ngspice reported errors (log in {log_path}){shown}")
    return text


def decode(output):
    if output is None:
        return ""
    if isinstance(output, str):
        return output
    return output.decode("utf-8", errors="replace")


def figures(text):
    """Every `name = number` line of a log, names in lower case.

    Measurement lines such as `vpk = 1.9e-01 at= 1.4e-06` give their first
    number. A failed measurement gives nothing.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def failed_names(text):
    """Names of measurements that a log reports as failed, in lower case."""
    names = set()
    for line in text.splitlines():
        for pattern in (FAILED_VALUE, FAILED_MEAS, FAILED_MEASURE_ERROR):
            match = pattern.match(line)
            if match:
                names.add(match.group(1).lower())
    return names


def require(text, names):
    """The named figures of a log, or SpiceError naming each one missing or failed."""
    found = figures(text)
    failed = failed_names(text)
    result = {}
    problems = []
    for name in names:
        key = name.lower()
        if key in found:
            result[name] = found[key]
        elif key in failed:
            problems.append(f"{name} (failed)")
        else:
            problems.append(f"{name} (missing)")
    if problems:
        raise SpiceError("measurements not available: " + ", ".join(problems))
    return result


def analysis_temperatures(text):
    """Temperature in C of every analysis that a log reports, in order."""
    return [float(match.group(1)) for match in map(ANALYSIS_TEMPERATURE.match, text.splitlines()) if match]


def read_raw(path, plot=None):
    """Vectors and plot name of one plot of an ngspice ASCII raw file.

    The last plot is returned, or the last one whose name contains plot.
    Vector names are in lower case. Complex data comes back as complex
    arrays, except that a time or frequency scale with no imaginary part is
    made real.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: raw file not found") from None
    except OSError as failure:
        raise SpiceError(f"{path}: cannot read raw file ({failure.strerror})") from None
    text = data.decode("utf-8", errors="replace")
    if not text.strip():
        raise SpiceError(f"{path}: raw file is empty")

    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Title:")]
    if not starts or any(line.strip() for line in lines[: starts[0]]):
        raise SpiceError(f"{path}: not an ngspice raw file (no Title line at the top)")
    plots = [parse_plot(lines[begin:end], path) for begin, end in zip(starts, starts[1:] + [len(lines)])]

    if plot is not None:
        plots = [item for item in plots if plot.lower() in item[1].lower()]
        if not plots:
            raise SpiceError(f"{path}: no plot whose name contains '{plot}'")
    return plots[-1]


def parse_plot(lines, path):
    header = {}
    variables = []
    values = None
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("Binary:"):
            raise SpiceError(f"{path}: binary raw file, write it after `set filetype=ascii`")
        if line.startswith("Values:"):
            values = lines[position:]
            break
        if line.startswith("Variables:"):
            count = header_int(header, "no. variables", path)
            rows = [line[len("Variables:"):]] if line[len("Variables:"):].strip() else []
            while len(rows) < count and position < len(lines):
                rows.append(lines[position])
                position += 1
            variables = parse_variables(rows, count, path)
            continue
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise SpiceError(f"{path}: unexpected header line '{line.strip()}'")
        header[key.strip().lower()] = value.strip()

    plotname = header.get("plotname", "")
    if values is None:
        raise SpiceError(f"{path}: plot '{plotname}' has no Values section (truncated file?)")
    if not variables:
        raise SpiceError(f"{path}: plot '{plotname}' has no Variables section")
    points = header_int(header, "no. points", path)
    if points == 0:
        raise SpiceError(f"{path}: plot '{plotname}' holds no points")
    complex_data = "complex" in header.get("flags", "").lower()

    width = len(variables) + 1
    tokens = " ".join(values).split()
    expected = points * width
    if len(tokens) < expected:
        raise SpiceError(
            f"{path}: plot '{plotname}' is truncated ({len(tokens) // width} of {points} points)"
        )
    if len(tokens) > expected:
        raise SpiceError(f"{path}: plot '{plotname}' has more values than its {points} points")

    table = np.array(tokens, dtype=object).reshape(points, width)
    try:
        index = np.array(table[:, 0], dtype=int)
    except ValueError:
        raise SpiceError(f"{path}: plot '{plotname}' has a garbled point index") from None
    if not np.array_equal(index, np.arange(points)):
        raise SpiceError(f"{path}: plot '{plotname}' has its points out of order")

    cells = table[:, 1:]
    try:
        if complex_data:
            pairs = [cell.split(",") for cell in cells.ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            numbers = np.array(pairs, dtype=float).reshape(points, len(variables), 2)
            array = numbers[..., 0] + 1j * numbers[..., 1]
        else:
            array = np.array(cells, dtype=float)
    except ValueError:
        raise SpiceError(f"{path}: plot '{plotname}' has a garbled value") from None

    vectors = {}
    for column, (name, kind) in enumerate(variables):
        vector = array[:, column]
        if complex_data and kind in ("time", "frequency") and not np.any(vector.imag):
            vector = vector.real
        vectors[name] = vector
    return vectors, plotname


def header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header line '{key}' missing or garbled") from None


def parse_variables(rows, count, path):
    variables = []
    for number, row in enumerate(rows):
        fields = row.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise SpiceError(f"{path}: garbled variable line '{row.strip()}'")
        variables.append((fields[1].lower(), fields[2].lower()))
    if len(variables) != count:
        raise SpiceError(f"{path}: expected {count} variables, found {len(variables)}")
    return variables


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m siblna_meas.spice")
    commands = parser.add_subparsers(dest="command", required=True)
    figure_command = commands.add_parser("figures", help="print named figures of an ngspice log")
    figure_command.add_argument("log")
    figure_command.add_argument("names", nargs="+")
    run_command = commands.add_parser("run", help="run a deck and print named figures")
    run_command.add_argument("deck")
    run_command.add_argument("names", nargs="*")
    run_command.add_argument("--timeout", type=float, default=600)
    options = parser.parse_args(arguments)

    try:
        if options.command == "figures":
            try:
                text = Path(options.log).read_text(errors="replace")
            except OSError as failure:
                raise SpiceError(f"{options.log}: cannot read log ({failure.strerror})") from None
        else:
            deck = Path(options.deck).resolve()
            text = run(deck, deck.parent, options.timeout)
        values = require(text, options.names)
    except SpiceError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

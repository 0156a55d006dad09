import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from siblna_meas import flow  # noqa: E402

RUN_FLOW = ROOT / "flow/run_flow.sh"
SDC = ROOT / "flow/siblna_cal/constraint.sdc"
TIMING = ROOT / "benches/flow_timing.tcl"

# slow with maximum interconnect RC, fast with minimum
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def flow_variables(names, log):
    text = run([RUN_FLOW] + [f"print-{name}" for name in names], log)
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError("the flow does not give " + ", ".join(missing))
    return found


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def corner_timing(corner, library, rc, results, folder):
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    rules = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"
    if not rules.is_file():
        raise FlowError(f"the {rc} RC rules are missing: {rules}")
    env = dict(os.environ, TIMING_LIB=library, TIMING_ODB=str(results / "6_final.odb"), TIMING_RC_RULES=str(rules),
               TIMING_SPEF=str(folder / f"{corner}.spef"), TIMING_SDC=str(SDC))
    log = run(["openroad", "-exit", "-no_init", "-threads", "1", TIMING], folder / f"{corner}.log", env)
    figures = flow.figures(log)
    for name in ("cells", "flops", "core_area_um2", "unannotated_nets", "constraint_warnings",
                 "electrical_violations"):
        if name not in figures:
            raise FlowError(f"{corner}: the timing script gave no {name}")
    if figures["unannotated_nets"]:
        raise FlowError(f"{corner}: {figures['unannotated_nets']:g} nets carry no parasitics")
    if figures["constraint_warnings"]:
        raise FlowError(f"{corner}: check_setup finds the design incompletely constrained; see {folder}/{corner}.log")
    return figures, flow.worst_path(log, "max"), flow.worst_path(log, "min"), flow.reset_checks(log, "rst_n")


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run([RUN_FLOW], folder / "flow.log")
    variables = flow_variables(["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [lib for lib, _ in CORNERS.values()],
                               folder / "variables.log")
    results = Path(variables["RESULTS_DIR"])

    violations = flow.route_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt", "the DRC report"),
                                       read(Path(variables["LOG_DIR"]) / "5_2_route.log", "the router's log"))
    read(results / "6_final.odb", "the routed database")

    timing = ROOT / "build/flow/timing"
    shutil.rmtree(timing, ignore_errors=True)
    timing.mkdir(parents=True)
    figures = {"route_violations": violations}
    for corner, (library_variable, rc) in CORNERS.items():
        libraries = variables[library_variable].split()
        if len(libraries) != 1:
            raise FlowError(f"{library_variable} names {len(libraries)} Liberty files, not one")
        size, setup, hold, reset = corner_timing(corner, libraries[0], rc, results, timing)
        figures.update(cells=size["cells"], flops=size["flops"], core_area_um2=size["core_area_um2"])
        figures[f"electrical_violations_{corner}"] = size["electrical_violations"]
        for kind, path, check in (("setup", setup, "recovery"), ("hold", hold, "removal")):
            figures[f"{kind}_slack_{corner}_ns"] = path.slack
            figures[f"worst_{kind}_is_{check}_{corner}"] = int(path.check == check)
            print(f"worst {kind} at {corner}: {path.check} check, {path.startpoint} to {path.endpoint}, "
                  f"{path.slack:.3f} ns")
        for path in reset:
            figures[f"rst_n_{path.check}_slack_{corner}_ns"] = path.slack
            print(f"rst_n {path.check} at {corner}: to {path.endpoint}, {path.slack:.3f} ns")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow/bench")
    try:
        measure(folder)
    except (FlowError, ValueError) as failure:
        sys.exit(f"error: {failure}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Wiring resistance of the heavy and RF nets of one drawn cell, from Magic's RC extraction."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siblna_meas import wiring  # noqa: E402

# highest current of each path in A, at code 63: the DAC then gives 81.5 units against
# 37.5 at code 19, where M1 carries 9 mA, and the mirrors and legs scale with it
CURRENT = {
    "m1": 20e-3,
    "m2": 3e-3,
    "bleed": 17e-3,
    "leg": 5e-3,
    "replica_diode": 2e-3,
    "vb_diode": 2e-3,
    "irep": 2e-3,
    "mirror_supply": 4e-3,
    "buffer": 5.5e-3,
}

# the effective resistance is linear in the current, so a gate path takes any probe current
PROBE = 1e-3

# Magic's sheet and cut values are taken at 27 C and raised for the run's temperature with
# the largest metal coefficient in the kit's models (met4); the gate poly is left nominal
METAL_TC = 3.424e-3
NOMINAL_C = 27.0

# device selections: model, length in um, nets of terminals
M1 = ("nfet_01v8", 0.18, {"gate": "G"})
M2 = ("nfet_01v8", 0.15, {"gate": "VCAS"})
CIN = ("cap_mim_m3_1", None, {"top": "RFIN"})
RL = ("res_high_po_5p73", 2.4, {"end": "OUT1"})
RSB = ("res_high_po_5p73", 1.2, {"end": "S1"})
MB1 = ("pfet_01v8_lvt", None, {"gate": "VBPF"})
MB2 = ("pfet_01v8_lvt", None, {"gate": "VCASP", "channel": "X"})
MLA = ("nfet_01v8", 0.18, {"gate": "VGA"})
MLB = ("nfet_01v8", 0.18, {"gate": "VGB"})
MCA = ("nfet_01v8", 0.15, {"gate": "VCAS", "channel": "DA"})
MCB = ("nfet_01v8", 0.15, {"gate": "VCAS", "channel": "DB"})
RA = ("res_high_po_5p73", 2.4, {"end": "DA"})
RB = ("res_high_po_5p73", 2.4, {"end": "DB"})
MRR = ("nfet_01v8", 0.18, {"gate": "IREP", "channel": "XRR"})
MR = ("nfet_01v8", 0.18, {"gate": "VB"})
MPBS = ("pfet_01v8", 0.15, {"gate": "VSS", "channel": "VB"})
MRC = ("nfet_01v8", 0.15, {"gate": "VCAS", "channel": "VB"})
MPRS = ("pfet_01v8", 0.15, {"gate": "ENB", "channel": "IREP"})
MPB = ("pfet_01v8", 0.5, {"gate": "SUM", "channel": "PB"})
MPR = ("pfet_01v8", 0.5, {"gate": "SUM", "channel": "RP"})
MF = ("nfet_01v8", 0.18, {"gate": "OUT1"})
MS = ("nfet_01v8", 0.5, {"gate": "VBUF"})
RS = ("res_high_po_5p73", 2.6, {"end": "SS"})

# a side is a port, or devices with the role of their terminal on the path's net
PATHS = {
    "lna_core": [
        ("m1_source_ohm", "drop", "VSS", ["port"], [(M1, "channel")], "m1"),
        ("gate_wiring_ohm", "effective", "G", [(CIN, "bottom")], [(M1, "gate")], None),
        ("rl_drain_ohm", "drop", "OUT1", [(RL, "end")], [(M2, "channel")], "m2"),
        ("rl_vdd_ohm", "drop", "VDD", ["port"], [(RL, "end")], "m2"),
        ("bleed_vdd_mv", "millivolt", "VDD", ["port"], [(RSB, "end")], "bleed"),
        ("bleed_s1_mv", "millivolt", "S1", [(RSB, "end")], [(MB1, "channel")], "bleed"),
        ("bleed_p1_mv", "millivolt", "P1", [(MB1, "channel")], [(MB2, "channel")], "bleed"),
        ("bleed_x_mv", "millivolt", "X", [(MB2, "channel")], [(M1, "channel")], "bleed"),
        ("x_ohm", "drop", "X", [(M1, "channel")], [(M2, "channel")], "m2"),
    ],
    "gm_replica": [
        ("leg_a_source_ohm", "drop", "VSS", ["port"], [(MLA, "channel")], "leg"),
        ("load_a_drain_ohm", "drop", "DA", [(RA, "end")], [(MCA, "channel")], "leg"),
        ("load_a_vdd_ohm", "drop", "VDD", ["port"], [(RA, "end")], "leg"),
        ("leg_b_source_ohm", "drop", "VSS", ["port"], [(MLB, "channel")], "leg"),
        ("load_b_drain_ohm", "drop", "DB", [(RB, "end")], [(MCB, "channel")], "leg"),
        ("load_b_vdd_ohm", "drop", "VDD", ["port"], [(RB, "end")], "leg"),
        ("mrr_source_ohm", "drop", "VSS", ["port"], [(MRR, "channel")], "replica_diode"),
    ],
    "bias_dac": [
        ("mr_source_ohm", "drop", "VSS", ["port"], [(MR, "channel")], "vb_diode"),
        ("vb_ohm", "drop", "VB", [(MPBS, "channel")], [(MRC, "channel")], "vb_diode"),
        ("irep_ohm", "drop", "IREP", [(MPRS, "channel")], ["port"], "irep"),
        ("vdd_ohm", "drop", "VDD", ["port"], [(MPB, "channel"), (MPR, "channel")], "mirror_supply"),
    ],
    "rf_buffer": [
        ("follower_drain_ohm", "drop", "VDD", ["port"], [(MF, "channel")], "buffer"),
        ("rfout_ohm", "drop", "RFOUT", [(MF, "channel")], [(MS, "channel")], "buffer"),
        ("sink_source_ohm", "drop", "SS", [(MS, "channel")], [(RS, "end")], "buffer"),
        ("sink_return_ohm", "drop", "VSS", [(RS, "end")], ["port"], "buffer"),
        ("follower_gate_wiring_ohm", "effective", "OUT1", ["port"], [(MF, "gate")], None),
    ],
}

# Magic's extraction joins each device terminal to the drawn metal through the device's own
# contacts, local interconnect and, on a gate, part of its poly. Each path's figure shorts
# that nearest resistor of every terminal, so it measures the drawn wiring, and
# NAME_extracted keeps it.
# The gate's own poly and contacts come by hand instead, from the fingers that the netlist
# holds: the poly comb contacts each finger at both ends.
POLY = {
    "lna_core": ("gate_poly_ohm", M1, 2, 1),
    "rf_buffer": ("follower_poly_ohm", MF, 2, 1),
}

SUMS = {
    "lna_core": [
        ("gate_path_ohm", ("gate_wiring_ohm", "gate_poly_ohm")),
        ("bleed_drop_mv", ("bleed_vdd_mv", "bleed_s1_mv", "bleed_p1_mv", "bleed_x_mv")),
    ],
    "rf_buffer": [
        ("follower_gate_ohm", ("follower_gate_wiring_ohm", "follower_poly_ohm")),
    ],
}


def side_nodes(netlist, net, side):
    """The nodes of one side, and those of them that are device terminals."""
    nodes, devices = [], []
    for entry in side:
        if entry == "port":
            nodes += wiring.port(netlist, net)
        else:
            (model, length, nets), role = entry
            found = wiring.terminals(wiring.select(netlist, model, length, **nets), role, net)
            nodes += found
            devices += found
    return nodes, devices


def measure(netlist, name, figure, net, feed_side, take_side, load, scale=1.0):
    """The drawn wiring's figure, with each device's own contacts shorted, and the whole as extracted."""
    current = PROBE if load is None else CURRENT[load]
    feed_nodes, feed_devices = side_nodes(netlist, net, feed_side)
    take_nodes, take_devices = side_nodes(netlist, net, take_side)
    feed = wiring.spread(feed_nodes, current)
    take = wiring.spread(take_nodes, current)
    tied = feed_nodes if figure == "effective" else ()
    label = name.rsplit("_", 1)[0]

    results = []
    for whole, groups in (("", wiring.contacts(netlist, feed_devices + take_devices)),
                          (" with the devices' own contacts", ())):
        voltages = wiring.solve(netlist, net, feed, take, tied, groups)
        drop, node = wiring.worst_drop(voltages, feed, take)
        drop *= scale
        if figure == "effective":
            results.append(wiring.effective_resistance(voltages, feed, take) * scale)
        elif figure == "millivolt":
            results.append(drop * 1e3)
        else:
            results.append(drop / current)
        print(f"{label}: {len(feed)} to {len(take)} terminals on {net}, worst at node {node}, "
              f"{drop * 1e3:.4g} mV at {current * 1e3:g} mA{whole}")
    return results


def poly(netlist, name, selection, ends, contacts):
    model, length, nets = selection
    fingers = wiring.select(netlist, model, length, **nets)
    sizes = {(wiring.parameter(item, "w"), wiring.parameter(item, "l")) for item in fingers}
    if len(sizes) != 1:
        raise ValueError(f"{name}: fingers of {len(sizes)} sizes")
    (width, length), = sizes
    print(f"{name.rsplit('_', 1)[0]}: {len(fingers)} fingers of {width:g} um at L {length:g} um, "
          f"{ends} contacted ends of {contacts} cuts")
    return wiring.gate_poly(width, length, len(fingers), ends, contacts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(PATHS))
    parser.add_argument("--netlist", help="extracted netlist, default $SIGNOFF_NETLIST")
    parser.add_argument("--temp", type=float, help="temperature in C, default $SIGNOFF_TEMP")
    options = parser.parse_args()

    temperature = options.temp if options.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print("error: no temperature, give --temp or set SIGNOFF_TEMP", file=sys.stderr)
        return 1
    scale = 1 + METAL_TC * (float(temperature) - NOMINAL_C)
    print(f"wiring at {float(temperature):g} C: metal and cuts {scale:.4f} times their 27 C values")

    path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: no netlist, give --netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        netlist = wiring.parse(Path(path).read_text())
    except (OSError, ValueError) as failure:
        print(f"error: {path}: {failure}", file=sys.stderr)
        return 1
    if netlist["cell"] != options.cell:
        print(f"error: {path} holds {netlist['cell']}, not {options.cell}", file=sys.stderr)
        return 1

    figures = {}
    failed = []
    jobs = [(name, measure, (netlist, name, *rest, scale)) for name, *rest in PATHS[options.cell]]
    if options.cell in POLY:
        name, *rest = POLY[options.cell]
        jobs.append((name, poly, (netlist, name, *rest)))
    for name, function, arguments in jobs:
        try:
            result = function(*arguments)
        except ValueError as failure:
            print(f"error: {name}: {failure}", file=sys.stderr)
            failed.append(name)
            continue
        if isinstance(result, list):
            stem, _, unit = name.rpartition("_")
            figures[name], figures[f"{stem}_extracted_{unit}"] = result
        else:
            figures[name] = result
    for name, parts in SUMS.get(options.cell, []):
        if all(part in figures for part in parts):
            figures[name] = sum(figures[part] for part in parts)
        else:
            failed.append(name)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed:
        print(f"error: {options.cell}: no figure for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The largest noise contributors of lna_core_rf.cir's noise figure, from the noise plot that it writes.

On the schematic each drawn device is one instance.

Magic's RC extraction gives every finger its own device and every piece of wiring
its own resistor (Rw...), each on nodes named NET__piece. Fingers are summed by
their model and their nets, and wiring by its net, so that the list names the
drawn devices and the nets whose resistance adds noise.
"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siblna_meas.netlist import device_label, instances, logical_lines  # noqa: E402
from siblna_meas.noise import device_noise  # noqa: E402
from siblna_meas.spice import read_raw  # noqa: E402

SOURCE = "rsource"
CELL = "lna_core"
COUNT = 8


def net(node):
    return node.split("__")[0].lower()


def wiring_nets(text):
    """The net of each extracted wiring resistor in CELL, {name: net}."""
    nets = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:2].lower() == "rw":
            nets[words[0].lower()] = net(words[1])
    return nets


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    netlist = (directory / "cells.spice").read_text()
    vectors, _ = read_raw(directory / "lna_core_noise.raw")
    densities = {name: float(np.real(values[0])) for name, values in vectors.items()}
    frequency = float(np.real(vectors["frequency"][0]))
    devices = device_noise(densities)
    if SOURCE not in devices:
        raise ValueError(f"no noise printed for the source {SOURCE}")
    cell = instances(netlist).get(CELL)
    if not cell:
        raise ValueError(f"no instance of {CELL} in the netlist")
    wiring = wiring_nets(netlist)

    groups = defaultdict(float)
    for path, value in devices.items():
        if path == SOURCE:
            continue
        names = path.lower().split(".")
        label = path
        if len(names) == 2 and names[0] == "xcore":
            if names[1] in wiring:
                label = f"wiring of {wiring[names[1]]}"
            elif names[1] in cell:
                model, nodes = cell[names[1]]
                label = device_label(model, [net(node) for node in nodes])
        groups[label] += value

    added = densities["onoise_spectrum"] - devices[SOURCE]
    if added <= 0:
        raise ValueError("the source's share is the whole output noise")
    wiring_share = sum(value for label, value in groups.items() if label.startswith("wiring")) / added
    print(f"noise_wiring_share = {wiring_share:.6g}", flush=True)
    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    for label, value in ranked[:COUNT]:
        print(f"contributor {label}: {value / added:.3f} of F - 1 at {frequency / 1e6:g} MHz")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as failure:
        sys.exit(f"error: {failure}")

#!/usr/bin/env python3
"""The largest noise contributors of a block bench, from the noise plot that its deck writes.

    contributors.py INSTANCE CELL RAW

INSTANCE is the deck's instance of the drawn cell CELL, and RAW the ascii noise plot that
the deck writes into its run folder. Each share is of the noise power added to the source
resistor's own, which in a noise figure bench is the share of F - 1.

On the schematic each drawn device is one instance. Magic's RC extraction gives every
finger its own device and every piece of wiring its own resistor (Rw...), each on nodes
named NET__piece. Fingers are summed by their model and their nets, and wiring by its
net, so that the list names the drawn devices and the nets whose resistance adds noise.
Bench-side parts keep their own names. The source resistor's own noise is left out.
"""

import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siblna_meas.netlist import device_label, instances, wiring_resistors  # noqa: E402
from siblna_meas.noise import device_noise  # noqa: E402
from siblna_meas.spice import read_raw  # noqa: E402

SOURCE = "rsource"
COUNT = 8


def main(instance, cell_name, raw):
    directory = Path(os.environ["SIGNOFF_DIR"])
    netlist = (directory / "cells.spice").read_text()
    vectors, _ = read_raw(directory / raw)
    densities = {name: float(np.real(values[0])) for name, values in vectors.items()}
    frequency = float(np.real(vectors["frequency"][0]))
    devices = device_noise(densities)
    if SOURCE not in devices:
        raise ValueError(f"no noise printed for the source {SOURCE}")
    found = instances(netlist)
    cell = found.get(cell_name)
    if not cell:
        raise ValueError(f"no instance of {cell_name} in the netlist")
    wiring = wiring_resistors(netlist).get(cell_name, {})

    groups = defaultdict(float)
    for path, value in devices.items():
        if path == SOURCE:
            continue
        names = path.lower().split(".")
        label = path
        if len(names) == 2 and names[0] == instance.lower():
            if names[1] in wiring:
                label = f"wiring of {wiring[names[1]]}"
            elif names[1] in cell:
                model, nodes = cell[names[1]]
                label = device_label(model, nodes)
        groups[label] += value

    added = densities["onoise_spectrum"] - devices[SOURCE]
    if added <= 0:
        raise ValueError("the source's share is the whole output noise")
    wiring_share = sum(value for label, value in groups.items() if label.startswith("wiring")) / added
    print(f"noise_wiring_share = {wiring_share:.6g}", flush=True)
    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    for label, value in ranked[:COUNT]:
        print(f"contributor {label}: {value / added:.3f} of the added noise at {frequency / 1e6:g} MHz")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.split("\n\n")[1])
    try:
        main(*sys.argv[1:])
    except (KeyError, OSError, ValueError) as failure:
        sys.exit(f"error: {failure}")
